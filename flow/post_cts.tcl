# ==============================================================================
# post_cts.tcl              timing repair once the clock tree is built
# ==============================================================================

# Read the constraints again with the tree in place, so that the clocks are
# propagated when the ports and the hold race are repaired.
set ::clock_tree_built 1
source $::env(ORMATCH_SDC)

estimate_parasitics -placement
repair_timing_helper

detailed_placement
check_placement -verbose
