# port delays against the built tree, then the timing repair that the flow skipped
set ::clock_tree_built 1
source $::env(INGAVAR_SDC)
repair_timing_helper
detailed_placement
check_placement -verbose
