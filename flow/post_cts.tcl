# Timing repair on the built tree

# Read the constraints again, so that the port budgets count from the tree's mean arrival
set ::clock_tree_built 1
source $::env(FUSLO_SDC)
estimate_parasitics -placement

# Repair setup and hold, then legalise
repair_timing_helper
detailed_placement
check_placement -verbose
