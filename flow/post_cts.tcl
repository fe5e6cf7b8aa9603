# Timing repair after the clock tree

# Read the constraints again, so that the port delays count from the built tree
set ::clock_tree_built 1
read_sdc $::env(CAL_SDC_FILE)
estimate_parasitics -placement

repair_timing_helper

# Legalise what the repair moved
detailed_placement
check_placement -verbose
