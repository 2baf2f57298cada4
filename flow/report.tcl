source $::env(SCRIPTS_DIR)/util.tcl
source $::env(SCRIPTS_DIR)/read_liberty.tcl
read_db $::env(RESULTS_DIR)/5_route.odb
read_sdc $::env(SDC_FILE)
set_propagated_clock [all_clocks]

# the platform has one set of extraction rules, so both corners take the nominal wires
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(RCX_RULES)
write_spef $::env(RESULTS_DIR)/5_route.spef
read_spef $::env(RESULTS_DIR)/5_route.spef

foreach corner $::env(CORNERS) {
  puts "section setup $corner"
  report_checks -scenes $corner -path_delay max -format slack_only -digits 3
  puts "section hold $corner"
  report_checks -scenes $corner -path_delay min -format slack_only -digits 3
}

puts "section cells"
report_cell_usage

puts "section die"
set block [ord::get_db_block]
set die [$block getDieArea]
set micron [expr {double([$block getDbUnitsPerMicron])}]
puts [format "die %.3f %.3f" [expr {[$die dx] / $micron}] [expr {[$die dy] / $micron}]]

puts "section end"
