# ==============================================================================
# frontend.mk               front-end runs beyond the signoff benches
# ==============================================================================

.PHONY: vcm-startup offset-mismatch supply-sensitivity phase-check phase-settling

# centre tap from power-up with the board coupling at 0 V, slow corner
vcm-startup: all
	mkdir -p build/frontend
	$(PYTHON) benches/blocks/vcm_startup.py --corner ss | tee build/frontend/vcm_startup_ss.txt

# offset at the limiter input over 30 fixed mismatch seeds, typical corner
offset-mismatch: all
	mkdir -p build/frontend
	$(PYTHON) benches/blocks/offset.py --seeds 30 --corner tt | tee build/frontend/offset_tt.txt

# clock phase against data per mV of vdd, typical corner, phase code 32
supply-sensitivity: all
	mkdir -p build/frontend
	$(PYTHON) benches/blocks/supply.py --corner tt | tee build/frontend/supply_tt.txt

# every phase code by transient at the slow corner, against the bench's interpolation
phase-check: all
	mkdir -p build/frontend
	$(PYTHON) benches/blocks/phase_check.py --corner ss | tee build/frontend/phase_check_ss.txt

# variable delay after code steps with the clock running, slow corner
phase-settling: all
	mkdir -p build/frontend
	$(PYTHON) benches/blocks/phase_settling.py --corner ss | tee build/frontend/phase_settling_ss.txt
