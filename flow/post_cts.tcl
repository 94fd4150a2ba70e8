# ------------------------------------------------------------------
# post_cts.tcl  timing repair on the built clock tree
# ------------------------------------------------------------------

# The port delays count from the tree's mean arrival, so the SDC is read
# again now. SDC_FILE is no longer set at this stage.
set ::clock_tree_built 1
source $::env(SYNC_SDC_FILE)

estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
