# ------------------------------------------------------------------------
# post_cts.tcl             port budgets and timing repair after the tree
# ------------------------------------------------------------------------

# The port delays count from the mean clock arrival, which is known only
# now, so the constraints are read again before the repair.
set ::clock_tree_built 1
source $::env(ARBQUAD_SDC)

repair_timing_helper
detailed_placement
check_placement -verbose
