# TIMING ONE CORNER
read_liberty $::env(TIMING_LIBERTY)
read_db $::env(TIMING_RESULTS)/6_final.odb
read_sdc $::env(TIMING_SDC)
read_spef $::env(TIMING_RESULTS)/6_final.spef
set_propagated_clock [all_clocks]

report_checks -path_delay max -group_path_count 5 -fields {slew cap fanout} -digits 3
report_checks -path_delay min -group_path_count 5 -fields {slew cap fanout} -digits 3
report_checks -from [get_ports {code[*]}] -to [all_outputs] -digits 3
check_setup -verbose

puts "period [get_property [get_clocks tclk] period]"
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
