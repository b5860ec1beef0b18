# Control logic constraints

source $::env(SIGNOFF_SDC_TCL)

# Clocks
# fb is bounded by the divider's top input of 2.2 GHz at N = 10, so 4 ns covers it.
create_clock -name ref_clk -period 20 [get_ports ref_clk]
create_clock -name fb -period 4 [get_ports fb]

# Setup margin on the reference
# Half of it covers a reference duty cycle down to 45 %, since codes change on the falling edge.
set_clock_uncertainty -setup 2.0 [get_clocks ref_clk]
set_clock_uncertainty -setup 0.4 [get_clocks fb]
set_clock_uncertainty -hold 0.1 [all_clocks]

# Derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Port drivers and loads
set data_inputs [get_ports {reg_we reg_addr* reg_wdata* pherr early}]
set straps [get_ports {cfg_n* cfg_band* cfg_trim* cfg_mode*}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Port budgets against the reference
set outside [at_mean_arrival ref_clk]
set_input_delay {*}$outside -max 6.0 $data_inputs
set_input_delay {*}$outside -min 1.0 $data_inputs
set_output_delay {*}$outside -max 6.0 [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]

# Strap budget
# The straps are tied at the top and load under reset into falling-edge registers, so they get
# a short budget rather than the bus's 6 ns across half a period.
set_input_delay {*}$outside -max 2.0 $straps
set_input_delay {*}$outside -min 1.0 $straps

# Asynchronous reset
# Both synchronisers release it, so it keeps a bound and loses its hold check.
set_max_delay -ignore_clock_latency 5.0 -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# Crossings between ref_clk and fb
# Gray counts and toggles cross here. A bound under one fb period keeps a Gray count one step
# apart at its sampling register, and hold has no meaning across unrelated clocks.
set_max_delay -ignore_clock_latency 3.5 -from [get_clocks fb] -to [get_clocks ref_clk]
set_max_delay -ignore_clock_latency 3.5 -from [get_clocks ref_clk] -to [get_clocks fb]
set_false_path -hold -from [get_clocks fb] -to [get_clocks ref_clk]
set_false_path -hold -from [get_clocks ref_clk] -to [get_clocks fb]

# Forced outputs
# ref_lost drives pre, lock and ref_lost past the reference registers. Its bound includes the
# 6 ns output budget, which leaves 4 ns inside the block.
set_max_delay -ignore_clock_latency 10.0 -from [get_clocks fb] -to [get_ports {pre lock ref_lost}]
