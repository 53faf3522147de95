# Worst slacks of the routed null_search at one corner
foreach liberty $::env(FLOW_LIBERTY) {
  read_liberty $liberty
}
read_db $::env(FLOW_ODB)
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(FLOW_SPEF)

report_parasitic_annotation
check_setup -verbose
report_checks -path_delay max -group_path_count 3 -fields {slew cap} -digits 4
report_checks -path_delay min -group_path_count 3 -fields {slew cap} -digits 4
report_check_types -max_slew -max_capacitance -max_fanout -violators

report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
