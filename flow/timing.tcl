foreach library $::env(TIMING_LIBRARIES) {
    read_liberty $library
}
read_db $::env(TIMING_RESULTS)/6_final.odb
read_spef $::env(TIMING_RESULTS)/6_final.spef

set ::clock_tree_built 1
read_sdc $::env(LOGIC_SDC)

puts "== units"
report_units
puts "== setup"
report_worst_slack -max -digits 3
puts "== hold"
report_worst_slack -min -digits 3
puts "== electrical"
report_check_types -max_slew -max_capacitance -max_fanout -violators
puts "== checks"
check_setup -verbose
puts "== paths"
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -digits 3
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -digits 3
