# ==============================================================================
# frontend.mk               front-end runs beyond the signoff benches
# ==============================================================================

.PHONY: vcm-startup

# centre tap from power-up with the board coupling at 0 V, slow corner
vcm-startup: all
	mkdir -p build/frontend
	$(PYTHON) benches/blocks/vcm_startup.py --corner ss | tee build/frontend/vcm_startup_ss.txt
