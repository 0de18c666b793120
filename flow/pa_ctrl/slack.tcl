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

report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
