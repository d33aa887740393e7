# Timing repair after the clock tree

# Read the constraints again with the tree built, so that the clock is propagated
set ::clock_tree_built 1
source $::env(HESCAP_SDC)

repair_timing_helper

detailed_placement
check_placement -verbose
