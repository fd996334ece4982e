set results $::env(FLOW_RESULTS)
set out $::env(FLOW_TIMING_OUT)

# LIBRARY
# One corner is loaded a session, so that no clock latency of one corner is used at the other.
read_liberty $::env(FLOW_LIBERTY)
read_db $results/6_final.odb
read_sdc $results/6_final.sdc
read_spef $results/6_final.spef
report_parasitic_annotation

# WORST SLACK
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4

# PATHS
report_checks -path_delay max -format full_clock_expanded -group_path_count 3 -digits 3 > $out.setup.rpt
report_checks -path_delay min -format full_clock_expanded -group_path_count 3 -digits 3 > $out.hold.rpt
report_check_types -max_slew -max_capacitance -max_fanout -violators > $out.electrical.rpt
