# Repair after the clock tree

# Read the SDC again, so that the port budgets see the built tree
set ::clock_tree_built 1
read_sdc $::env(BACSUB_SDC)
set_propagated_clock [all_clocks]
estimate_parasitics -placement

# Repair setup and hold at both corners, then legalise
repair_timing_helper
detailed_placement
check_placement -verbose
