# ==============================================================================
# logic.mk                  logic lint, benches and training on the model
# ==============================================================================

RTL := $(wildcard rtl/*.sv)

.PHONY: logic-lint logic reset training

# Verilator with every warning, then Yosys through its built-in slang front end
logic-lint:
	verilator --lint-only -Wall --top-module ormatch_logic $(RTL)
	TMPDIR=/tmp yosys -q -p "read_slang $(RTL) --top ormatch_logic; hierarchy -top ormatch_logic; proc; check -assert"

logic: all
	signoff sim signoff/ormatch.toml logic --corner tt

reset: all
	signoff sim signoff/ormatch.toml reset --corner tt

# one training run on the nominal parameters, with its state trace
training: all
	$(PYTHON) -m ormatch.training tests/cases/model_nominal.json build/training
