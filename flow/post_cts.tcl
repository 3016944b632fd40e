# After the tree: the constraints again with the clock mux's own clocks, then timing repair
set ::clock_tree_built 1
source $::env(THORN_SDC)
repair_timing_helper
detailed_placement
