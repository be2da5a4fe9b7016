# Times the routed xo_ctrl at one corner, LIBERTY, with the 5% derate
read_db $::env(FLOW_RESULTS)/6_final.odb
read_liberty $::env(LIBERTY)
read_sdc $::env(SDC)
read_spef $::env(FLOW_RESULTS)/6_final.spef
set_propagated_clock [all_clocks]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
set_cmd_units -time ns

report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
report_check_types -violators
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
