# ==============================================================================
# flop.mk                   lock detector runs beyond the signoff benches
# ==============================================================================

.PHONY: lock-bench

# acquire, hold and c4 windows, harmonics and a slip of c0; about 1100 to 1200 CPU s a corner
# pipefail, so a bench that fails is not hidden behind tee
lock-bench: all
	mkdir -p build/lock
	set -o pipefail; $(PYTHON) benches/lock.py --corner ss | tee build/lock/lock_ss.txt
	set -o pipefail; $(PYTHON) benches/lock.py --corner ff | tee build/lock/lock_ff.txt
