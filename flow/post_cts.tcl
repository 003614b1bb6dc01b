# Port budgets after the clock tree
# The constraints count port delays from the tree's mean arrival, so they are read again now
# that it exists, and timing is repaired here in place of the stock CTS repair.
set ::clock_tree_built 1
read_sdc $::env(CONTROLLER_SDC)

repair_timing_helper

detailed_placement
check_placement -verbose
