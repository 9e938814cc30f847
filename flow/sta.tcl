# one corner per run, so no corner's clock latency leaks into the other's checks
set corner $::env(STA_CORNER)
set results $::env(STA_RESULTS)

read_liberty $::env(STA_LIB)
read_db $results/6_final.odb
read_sdc $results/6_final.sdc
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]

puts "corner $corner"
puts "liberty [file tail $::env(STA_LIB)]"
puts "setup"
report_checks -path_delay max -group_path_count 5 -format full_clock_expanded
report_worst_slack -max -digits 4
puts "hold"
report_checks -path_delay min -group_path_count 5 -format full_clock_expanded
report_worst_slack -min -digits 4
puts "check_setup"
check_setup -verbose -unconstrained_endpoints -multiple_clock -no_clock -loops -generated_clocks
puts "end"
