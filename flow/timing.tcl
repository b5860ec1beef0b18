# Timing at one corner

# Load the routed block
read_liberty $::env(LIBERTY)
read_db $::env(RESULTS)/6_final.odb

# Extract with the corner's rules
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(RCX)
write_spef $::env(CORNER).spef
read_spef $::env(CORNER).spef

# Constrain with the tree built
# The SDC measures the tree's mean arrival, and OpenSTA times a load set after that wrongly
# until the parasitics are read again.
set ::clock_tree_built 1
source $::env(SDC)
set_propagated_clock [all_clocks]
read_spef $::env(CORNER).spef

# Derate and check every kind of path
set_timing_derate -early 0.95
set_timing_derate -late 1.05
sta::set_recovery_removal_checks_enabled 1

# Count the placed cells without fill and taps
proc report_size {} {
  set block [ord::get_db_block]
  set microns [[ord::get_db_tech] getDbUnitsPerMicron]
  set cells 0
  set area 0.0
  foreach inst [$block getInsts] {
    set master [$inst getMaster]
    if {[$master getType] in {CORE_SPACER CORE_WELLTAP}} continue
    incr cells
    set area [expr {$area + double([$master getWidth]) * [$master getHeight] / $microns / $microns}]
  }
  set die [$block getDieArea]
  puts "cells $cells"
  puts [format "cell_area_um2 %.1f" $area]
  puts [format "die_area_um2 %.1f" [expr {double([$die dx]) * [$die dy] / $microns / $microns}]]
}

# Write the report, one section a check
puts "corner $::env(CORNER)"
puts "section checks"
check_setup -verbose
puts "section setup"
report_worst_slack -max -digits 3
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -digits 3
puts "section hold"
report_worst_slack -min -digits 3
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -digits 3
puts "section size"
report_size
puts "section end"
