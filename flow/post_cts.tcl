# ============================================================================
# post_cts.tcl: timing repair on the built clock tree
# ============================================================================

# The SDC is read again so that its clocks are propagated through the tree
# before repair. The flow unsets SDC_FILE by this step, so the path comes in
# GOATS_SDC.
set ::clock_tree_built 1
source $::env(GOATS_SDC)

estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
