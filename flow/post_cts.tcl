# Repair after the clock tree

# Read the SDC again, so that the port budgets count from the built tree
set ::clock_tree_built 1
source $::env(TUNER_SDC)

# Repair setup and hold, then legalise
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
