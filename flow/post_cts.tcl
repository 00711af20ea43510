# Timing repair after the clock tree

# Read the constraints again, so that the clock is propagated through the tree
set ::clock_tree_built 1
source $::env(CENTROID_SDC)

# Repair setup and hold at both corners
estimate_parasitics -placement
repair_timing_helper

# Legalise the repaired cells
detailed_placement
check_placement -verbose
