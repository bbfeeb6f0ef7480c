# ==============================================================================
# post_cts.tcl  Timing repair on the built clock tree
# ==============================================================================

# The stage has dropped SDC_FILE, so the constraints come from TIMER_SDC.
set ::clock_tree_built 1
source $::env(TIMER_SDC)

repair_timing_helper
detailed_placement
check_placement -verbose
