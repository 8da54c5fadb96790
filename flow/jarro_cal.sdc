# JARRO calibration logic constraints

# Crystal clock
set clk_period 38.462
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Derates on cells and nets
set_timing_derate -late -cell_delay -net_delay 1.05
set_timing_derate -early -cell_delay -net_delay 0.95

# Inputs from the always-on domain
set always_on_inputs [get_ports {rst_n start cancel range trim_in[*]}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $always_on_inputs
set_input_delay -clock clk -max [expr {0.25 * $clk_period}] $always_on_inputs
set_input_delay -clock clk -min 1.0 $always_on_inputs

# Oscillator input
# osc is asynchronous to clk and enters only the first flop of a two-flop synchroniser, so
# it has no hold check. A 5 ns max delay without clock latency keeps its path short, which
# leaves the first flop most of a period to resolve.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports osc]
set_input_delay -clock clk 0 [get_ports osc]
set_max_delay -ignore_clock_latency 5.0 -from [get_ports osc]
set_false_path -hold -from [get_ports osc]

# Outputs to the SoC and the TRIM inverters
set outputs [all_outputs]
set_load 0.02 $outputs
set_output_delay -clock clk -max [expr {0.25 * $clk_period}] $outputs
set_output_delay -clock clk -min 0 $outputs
