# Only this corner's Liberty is read, with the routed database and the SPEF extracted from it.
read_liberty $::env(CORNER_LIBERTY)
read_db $::env(ROUTED_ODB)
read_sdc $::env(CORNER_SDC)
read_spef $::env(ROUTED_SPEF)
set_propagated_clock [all_clocks]

foreach library [get_libs *] {
  puts "library: [get_name $library]"
}
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4

# WORST PATHS
report_checks -path_delay max -format full_clock_expanded -fields {slew cap} -digits 3
report_checks -path_delay min -format full_clock_expanded -fields {slew cap} -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators
