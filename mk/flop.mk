# ==============================================================================
# flop.mk                   lock detector and flop runs outside signoff
# ==============================================================================

.PHONY: lock-bench flop-mismatch

# acquire, hold and c4 windows, harmonics and a slip of c0; about 1100 to 1200 CPU s a corner
# pipefail, so a bench that fails is not hidden behind tee
lock-bench: all
	mkdir -p build/lock
	set -o pipefail; $(PYTHON) benches/lock.py --corner ss | tee build/lock/lock_ss.txt
	set -o pipefail; $(PYTHON) benches/lock.py --corner ff | tee build/lock/lock_ff.txt

# aperture and decision centre over fixed mismatch seeds at tt, two seeds at a time
FLOP_SEEDS ?= 20
FLOP_JOBS  ?= 2

flop-mismatch: all
	mkdir -p build/flop
	set -o pipefail; $(PYTHON) benches/flop.py --mismatch $(FLOP_SEEDS) --jobs $(FLOP_JOBS) --corner tt \
	    | tee build/flop/mismatch_tt.txt
