# The SDC counts some ports from the built tree, so it is read again before timing repair.
set ::clock_tree_built 1
source $::env(DLL_SDC)
repair_timing_helper
detailed_placement
check_placement -verbose
