# Timing repair after the tree

# Read the SDC with the tree built
set ::clock_tree_built 1
source $::env(SELFTEST_SDC)
estimate_parasitics -placement

# Repair and legalise
repair_timing_helper
detailed_placement
check_placement -verbose
