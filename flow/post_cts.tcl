# Akerin timing repair after the clock tree

# Read the SDC again with the tree built, so its port budgets count from the clock's mean arrival.
set ::clock_tree_built 1
source $::env(AKERIN_SDC)
set_propagated_clock [all_clocks]
estimate_parasitics -placement

repair_timing_helper
detailed_placement
check_placement -verbose
