# ==============================================================================
# Makefile                  Ormatch build, lane and checks
# ==============================================================================

SHELL   := bash
PYTHON  := build/venv/bin/python
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

CELLS    := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(CELLS:%=build/xschem/%.spice)

.PHONY: all venv netlists lane configs check test signoff cpu clean

all: venv netlists layout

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

configs:
	@[ -n "$(CONFIGS)" ] || { echo "make: signoff/ holds no configuration"; exit 1; }

signoff: configs all
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

# CPU seconds that every bench printed in the last signoff runs, and their sum,
# beside each run's wall seconds: from signoff's command file, written as the
# bench starts, to the last write of its log
CPU_TABLE = echo "== CPU and wall seconds by bench run"; \
	logs=$$(for config in $(CONFIGS); do \
	    find build/signoff/$$(basename $$config .toml) \( -name command.log -o -name run.log \) \
	    2>/dev/null; done | sort); \
	[ -n "$$logs" ] || { echo "make: no bench log under build/signoff"; exit 1; }; \
	printf '%-60s %12s %8s\n' "run" "cpu_s" "wall_s"; \
	for log in $$logs; do \
	    run=$${log\#build/signoff/}; run=$${run%/*.log}; \
	    value=$$(sed -n 's/^cpu_s = \([0-9.eE+-]*\)$$/\1/p' $$log | tail -1); \
	    wall="no start"; [ -f $$log.cmd ] && wall=$$(( $$(stat -c %Y $$log) - $$(stat -c %Y $$log.cmd) )); \
	    printf '%-60s %12s %8s\n' "$$run" "$${value:-not printed}" "$$wall"; \
	done; \
	for log in $$logs; do sed -n 's/^cpu_s = \([0-9.eE+-]*\)$$/\1/p' $$log | tail -1; done \
	    | awk '{ sum += $$1 } END { printf "%-60s %12.0f\n", "total", sum }'

# The CPU table is printed even when a configuration fails, and the failure
# still ends the check.
check: configs test
	@status=0; \
	for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo "== signoff/pending"; cat signoff/pending; \
	( $(CPU_TABLE) ) || status=1; \
	exit $$status

cpu: configs
	@$(CPU_TABLE)

clean:
	rm -rf build
