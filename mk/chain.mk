# ==============================================================================
# chain.mk                  delay chain runs beyond the signoff benches
# ==============================================================================

.PHONY: dll-startup dll-startup-slow dll-lock dll-mismatch dll-mismatch-ss dll-mismatch-ff dll-slip pump-offset chain-wander

DLL_SEEDS       ?= 50
STARTUP_PERIODS ?= 14
LOCK_PERIODS    ?= 3200
WANDER_SETTLE   ?= 0

# a failed run must fail the target, not vanish behind tee
dll-startup dll-startup-slow dll-lock dll-mismatch-ss dll-mismatch-ff dll-slip pump-offset chain-wander: SHELL := bash -o pipefail

# dll_rst, the detector enable and the first comparisons from the start point
dll-startup: all extracted
	mkdir -p build/chain
	$(PYTHON) benches/dll.py --startup $(STARTUP_PERIODS) --corner ss | tee build/chain/startup_ss.txt
	$(PYTHON) benches/dll.py --startup $(STARTUP_PERIODS) --corner ff | tee build/chain/startup_ff.txt

# dll_rst from the slow rail at ff: pump descent, chain delays, rail and release
dll-startup-slow: all extracted
	mkdir -p build/chain
	$(PYTHON) benches/dll.py --startup-slow $(STARTUP_PERIODS) --corner ff | tee build/chain/startup_slow_ff.txt

# reset to lock from the slow rail, 2 us of dll_rst and about 8 us after it
dll-lock: all extracted
	mkdir -p build/chain
	$(PYTHON) benches/dll.py --lock $(LOCK_PERIODS) --corner tt | tee build/chain/lock_tt.txt
	$(PYTHON) benches/dll.py --lock $(LOCK_PERIODS) --corner ss | tee build/chain/lock_ss.txt
	$(PYTHON) benches/dll.py --lock $(LOCK_PERIODS) --corner ff | tee build/chain/lock_ff.txt

# settled start point of the chain over fixed mismatch seeds at ss and ff; each
# corner has its own folder, so make -j2 runs the two at once
dll-mismatch: dll-mismatch-ss dll-mismatch-ff

dll-mismatch-ss dll-mismatch-ff: dll-mismatch-%: all extracted
	mkdir -p build/chain
	$(PYTHON) benches/dll.py --mismatch $(DLL_SEEDS) --corner $* | tee build/chain/mismatch_$*.txt

# closed sampler through one-UI slips both ways and a dll_rst pulse, words
# against the PRBS7, every corner
dll-slip: all extracted
	mkdir -p build/chain
	$(PYTHON) benches/slip.py --corner tt | tee build/chain/slip_tt.txt
	$(PYTHON) benches/slip.py --corner ss | tee build/chain/slip_ss.txt
	$(PYTHON) benches/slip.py --corner ff | tee build/chain/slip_ff.txt

# net pump charge of equal up and dn pulses against a held vctl, every corner
pump-offset: all extracted
	mkdir -p build/chain
	$(PYTHON) benches/blocks/pump_offset.py --corner tt | tee build/chain/pump_offset_tt.txt
	$(PYTHON) benches/blocks/pump_offset.py --corner ss | tee build/chain/pump_offset_ss.txt
	$(PYTHON) benches/blocks/pump_offset.py --corner ff | tee build/chain/pump_offset_ff.txt

# c16 - c0 at the lock vctl, held, over a whole PRBS7 of comparisons, every
# corner; WANDER_SETTLE moves the read that many periods later
WANDER_RUN = $(if $(filter 0,$(WANDER_SETTLE)),,_settle$(WANDER_SETTLE))

chain-wander: all extracted
	mkdir -p build/chain
	$(PYTHON) benches/steps.py --wander --settle $(WANDER_SETTLE) --corner tt | tee build/chain/wander_tt$(WANDER_RUN).txt
	$(PYTHON) benches/steps.py --wander --settle $(WANDER_SETTLE) --corner ss | tee build/chain/wander_ss$(WANDER_RUN).txt
	$(PYTHON) benches/steps.py --wander --settle $(WANDER_SETTLE) --corner ff | tee build/chain/wander_ff$(WANDER_RUN).txt
