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

# Report the worst setup path of one kind and its slack
# Take the slack before reporting the paths, because the next path search frees the path
# ends that an earlier one returned.
proc report_worst_setup {kind args} {
  set ends [find_timing_paths -path_delay max -sort_by_slack {*}$args]
  if {[llength $ends] == 0} {
    puts "no $kind path"
    return
  }
  set slack [sta::format_time [[lindex $ends 0] slack] 3]
  report_checks -path_delay max -format full_clock_expanded -fields {slew cap} -digits 3 {*}$args
  puts "worst $kind slack max $slack"
}

# Report register-to-register and input setup apart
# The registers' data pins include their asynchronous resets, so the release of reset counts
# as a register-to-register path through its recovery check.
report_worst_setup register-to-register -from [all_registers -clock_pins] \
  -to [all_registers -data_pins]
report_worst_setup input -from [all_inputs -no_clocks]
