# Repair after the clock tree

# Time the built tree
set ::clock_tree_built 1
source $::env(TMCTL_SDC)
estimate_parasitics -placement

# Repair setup and hold, then legalise
repair_timing_helper
detailed_placement
check_placement -verbose
