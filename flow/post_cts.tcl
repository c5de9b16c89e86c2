# Timing repair on the built tree
# The SDC is read again so that the port delays count from the tree's mean arrival.
set ::clock_tree_built 1
source $::env(LOGIC_SDC)
repair_timing_helper
detailed_placement
check_placement -verbose
