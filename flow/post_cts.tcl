# After the clock tree: read the constraints again, so that the port budgets
# count from the tree's mean arrival, then repair timing and legalise.
set ::clock_tree_built 1
source $::env(EMBIS_SDC)
repair_timing_helper
detailed_placement
check_placement -verbose
