# ctrl timing constraints
current_design ctrl

# clocks
set logic_period 12.8
create_clock -name clk_ref -period $logic_period [get_ports clk_ref]

# The divided clock is 156.25 MHz at lock, but out of lock the VCO can reach
# 2.97 GHz (the top of the fastest band at ff), so clk_div is timed at 200 MHz.
set divided_period 5.0
create_clock -name clk_div -period $divided_period [get_ports clk_div]

set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ports
set register_inputs [get_ports {reg_write reg_addr[*] reg_wdata[*] cmp}]
set logic_outputs [all_outputs]
set io_budget [expr {0.3 * $logic_period}]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 $logic_outputs

set_input_delay -clock clk_ref -max $io_budget $register_inputs
set_input_delay -clock clk_ref -min 0 $register_inputs
set_output_delay -clock clk_ref -max $io_budget $logic_outputs
set_output_delay -clock clk_ref -min 0 $logic_outputs

# The reset is released at any time and passes through a two-flop synchroniser
# in each domain, so only its delay is bounded (one divided period) and its
# hold (removal) check is dropped.
set_input_delay -clock clk_ref 0 [get_ports rst_n]
set_max_delay -ignore_clock_latency -from [get_ports rst_n] $divided_period
set_false_path -hold -from [get_ports rst_n]

# The window mark and its done flag cross as toggles through two flops, and the
# held count is read a logic cycle after it settles. Each crossing is bounded by
# one divided period, and its hold check is dropped.
set_max_delay -ignore_clock_latency -from [get_clocks clk_ref] -to [get_clocks clk_div] $divided_period
set_max_delay -ignore_clock_latency -from [get_clocks clk_div] -to [get_clocks clk_ref] $divided_period
set_false_path -hold -from [get_clocks clk_ref] -to [get_clocks clk_div]
set_false_path -hold -from [get_clocks clk_div] -to [get_clocks clk_ref]
