# ==============================================================================
# Makefile                  Ormatch build, lane and checks
# ==============================================================================

SHELL   := bash
PYTHON  := build/venv/bin/python
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

CELLS    := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(CELLS:%=build/xschem/%.spice)

.PHONY: all venv netlists lane check test signoff clean

all: venv netlists

-include mk/*.mk

# ------------------------------------------------------------------------------
# Python environment
# ------------------------------------------------------------------------------

venv: build/venv/.done

build/venv/.done: requirements.txt
	python3 -m venv build/venv
	build/venv/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# ------------------------------------------------------------------------------
# Leaf netlists from xschem
# ------------------------------------------------------------------------------

netlists: $(NETLISTS)

build/xschem/%.spice: cells/%.sch tools/netlist.sh
	tools/netlist.sh $< $@

# ------------------------------------------------------------------------------
# Lane at typical
# ------------------------------------------------------------------------------

lane: all
	ORMATCH_PLOTS=$(CURDIR)/doc/plots signoff sim signoff/ormatch.toml lane --corner tt

# ------------------------------------------------------------------------------
# Whole check, as CI runs it
# ------------------------------------------------------------------------------

test: all
	$(PYTHON) -m pytest -q tests

signoff: all
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

check: test signoff
	@echo "== signoff/pending"
	@cat signoff/pending

clean:
	rm -rf build
