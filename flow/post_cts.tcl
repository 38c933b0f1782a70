# timing repair once the tree is built, with port budgets counted from it
set ::clock_tree_built 1
source $::env(ILM_SDC)
repair_timing_helper
detailed_placement
check_placement -verbose
