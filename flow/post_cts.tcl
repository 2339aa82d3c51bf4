# partrim_logic: after the tree, port budgets from its mean arrival, then timing repair.
set ::clock_tree_built 1
source $::env(PARTRIM_SDC)
repair_timing_helper
detailed_placement
