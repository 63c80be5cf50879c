# Repair timing once the clock tree is built

set ::clock_tree_built 1
source $::env(NEPRAMP_SDC)
repair_timing_helper
detailed_placement
