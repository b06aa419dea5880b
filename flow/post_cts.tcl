# The output budgets count from the mean register arrival, which exists only once the tree is built.
set ::clock_tree_built 1
source $::env(RH_CAL_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
