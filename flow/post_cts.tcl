# ==============================================================================
# post_cts.tcl -- timing repair on the built clock tree
# ==============================================================================

# the flow unsets SDC_FILE before this step, so config.mk passes the path as HAVRIX_SDC
set ::clock_tree_built 1
source $::env(HAVRIX_SDC)

repair_timing_helper
detailed_placement
