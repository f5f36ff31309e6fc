# ---------------------------------------------------------------
# post_cts.tcl   timing repair on the built clock tree
# ---------------------------------------------------------------
# The SDC propagates the clock only once the tree is built, so it is read
# again here ahead of the repair.
set ::clock_tree_built 1
source $::env(THURS_SDC)
repair_timing_helper
detailed_placement
check_placement -verbose
