# Routed timing at one corner

read_liberty $::env(TIMING_LIBERTY)
read_verilog $::env(TIMING_NETLIST)
link_design jarro_cal

# Read the SDC before the SPEF, because a load set after the SPEF is timed wrongly
read_sdc $::env(TIMING_SDC)
read_spef $::env(TIMING_SPEF)
set_propagated_clock [all_clocks]

# Report constraint gaps
check_setup -verbose

# Report the worst paths
report_checks -path_delay max -format full_clock_expanded -fields {slew cap} -digits 3
report_checks -path_delay min -format full_clock_expanded -fields {slew cap} -digits 3

# Report electrical violators
report_check_types -max_slew -max_capacitance -max_fanout -violators

# Report the worst slacks
report_worst_slack -max -digits 3
report_worst_slack -min -digits 3
