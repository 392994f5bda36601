# ==============================================================================
# flow.mk                   logic place and route, routed picture
# ==============================================================================

.PHONY: flow logic-plot

FLOW_WORK := build/flow
FLOW_GDS  := $(FLOW_WORK)/results/ihp-sg13g2/ormatch_logic/base/6_final.gds

# NUM_CORES on the command line caps the flow's threads
flow:
	$(if $(NUM_CORES),NUM_CORES=$(NUM_CORES)) flow/run.sh $(FLOW_WORK)

$(FLOW_GDS):
	$(MAKE) flow

logic-plot: $(FLOW_GDS)
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout \
	    $(or $(PYTHON_EXE),/opt/eda/bin/python3) tools/layout_plot.py logic $(FLOW_GDS) doc/plots/logic_layout.png
