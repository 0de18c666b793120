# one corner a session, so a clock's latency never mixes corners
read_liberty $::env(SLACK_LIBERTY)
read_db $::env(SLACK_ODB)
read_sdc $::env(SLACK_SDC)
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05
read_spef $::env(SLACK_SPEF)

report_checks -path_delay max -format full_clock_expanded -digits 4
report_checks -path_delay min -format full_clock_expanded -digits 4
report_check_types -violators

# power level paths
# without both latches the bound on pwr would hold nothing
set level_latches [all_registers -level_sensitive -cells]
if {[llength $level_latches] != 2} {
    error "expected two level latches, found [llength $level_latches]"
}
report_checks -path_delay max -from [get_ports {pwr[*]}] -group_path_count 2 -endpoint_path_count 1 -format full -digits 4
report_checks -path_delay max -to [get_ports {slice_on[*]}] -group_path_count 4 -endpoint_path_count 1 -format full -digits 4

report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
