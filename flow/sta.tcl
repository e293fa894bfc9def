# rivdiv_test after routing, one corner in OpenSTA

read_liberty $::env(FLOW_STA_LIBERTY)
read_verilog $::env(FLOW_STA_RESULTS)/6_final.v
link_design rivdiv_test
read_sdc $::env(FLOW_STA_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(FLOW_STA_RESULTS)/6_final.spef
set_cmd_units -time ns

# Constraint check
check_setup -verbose

# Paths
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -fields {slew cap}
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -fields {slew cap}

# Figures
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
