# ==============================================================================
# chain.mk                  delay chain runs beyond the signoff benches
# ==============================================================================

.PHONY: dll-mismatch

# start point of the chain over 50 mismatch seeds at ss and ff, outside signoff
dll-mismatch: all
	mkdir -p build/chain
	$(PYTHON) benches/dll.py --mismatch 50 --corner ss | tee build/chain/mismatch_ss.txt
	$(PYTHON) benches/dll.py --mismatch 50 --corner ff | tee build/chain/mismatch_ff.txt
