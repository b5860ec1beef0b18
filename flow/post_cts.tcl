# Repair after the clock tree

# Read the constraints again with the tree built
set ::clock_tree_built 1
source $::env(LOGIC_SDC)
set_propagated_clock [all_clocks]
estimate_parasitics -placement

# Repair setup and hold at both corners
repair_timing_helper

# Legalise what the repair moved
detailed_placement
check_placement -verbose
estimate_parasitics -placement
