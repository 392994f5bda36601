# ==============================================================================
# config.mk                 ORFS configuration of ormatch_logic
# ==============================================================================

FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
RTL_DIR  := $(abspath $(FLOW_DIR)/../rtl)

# ------------------------------------------------------------------------------
# Design
# ------------------------------------------------------------------------------

export DESIGN_NAME        = ormatch_logic
export DESIGN_NICKNAME    = ormatch_logic
export PLATFORM           = ihp-sg13g2

export VERILOG_FILES      = $(sort $(wildcard $(RTL_DIR)/*.sv))
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc

# The flow leaves SDC_FILE unset by the time of the post-tree step, so the
# constraints reach it under a name of their own.
export ORMATCH_SDC        = $(SDC_FILE)

# ------------------------------------------------------------------------------
# Synthesis
# ------------------------------------------------------------------------------

export SYNTH_HDL_FRONTEND = slang
export SYNTH_ARGS         = -noabc

# The platform reads the first -period of the SDC, which is a Tcl variable
# here. Mapping aims at the word period, which nearly every path has.
export ABC_CLOCK_PERIOD_IN_PS = $(shell awk '$$1 == "set" && $$2 == "word_period" { print $$3 * 1000 }' $(SDC_FILE))

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------

export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES     = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# ------------------------------------------------------------------------------
# Floorplan and placement
# ------------------------------------------------------------------------------

export CORE_UTILIZATION   = 45
export PLACE_DENSITY      = 0.60
export MAKE_TRACKS        = $(FLOW_DIR)/make_tracks.tcl

# ------------------------------------------------------------------------------
# Clock tree and timing repair
# ------------------------------------------------------------------------------

# Liberty's fanout limit of 8 binds the tree's leaves. Buffers along the
# trunk are 200 um apart, which keeps the slow corner's insertion delay well
# under half a clk_rt period, so that the falling-edge capture of the word
# inputs needs no hold repair.
export CTS_CLUSTER_SIZE   = 8
export CTS_BUF_DISTANCE   = 200

export SETUP_SLACK_MARGIN = 0.05
export HOLD_SLACK_MARGIN  = 0.05
export TNS_END_PERCENT    = 100

# The stock repair after the tree times the ports against the ideal clock.
# It is run instead from post_cts.tcl, once the constraints are read again
# with the tree built.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL       = $(FLOW_DIR)/post_cts.tcl

# ------------------------------------------------------------------------------
# Routing and fill
# ------------------------------------------------------------------------------

export FASTROUTE_TCL      = $(FLOW_DIR)/fastroute.tcl

# Decap cells break rule M1.b, so fill cells only.
export FILL_CELLS         = sg13g2_fill_1 sg13g2_fill_2
