read_liberty $::env(FLOW_LIBERTY)
read_verilog $::env(FLOW_RESULTS)/6_final.v
link_design acardet_seq
read_spef $::env(FLOW_RESULTS)/6_final.spef

read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]

report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_checks -path_delay min_max -digits 4
