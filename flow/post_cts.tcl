# REPAIR AFTER THE TREE
# The SDC is read again once the tree exists, so that port delays and clock latencies are
# those of the built tree, then timing is repaired at both corners.
set ::clock_tree_built 1
source $::env(HS_LOGIC_SDC)

repair_timing_helper

detailed_placement
check_placement -verbose
