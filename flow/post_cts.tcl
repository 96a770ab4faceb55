# ============================================================================
# post_cts.tcl    timing repair against the built clock tree
# ============================================================================

# The flow unsets SDC_FILE before this step, so the path comes in HEALTH_SDC.
set ::clock_tree_built 1
source $::env(HEALTH_SDC)
estimate_parasitics -placement

repair_timing_helper
detailed_placement
check_placement -verbose
