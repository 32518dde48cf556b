# repair after the clock tree

# Read the constraints again on the built tree, so that port budgets count from the registers' mean clock arrival.
set ::clock_tree_built 1
source $::env(CONTROLLER_SDC)

estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
