current_design woonap_bist

# CLOCK
# The macro's clock is 2 us. The controller is timed at 20 ns, a hundred
# times faster, so that its slack says how far the logic is from any limit.
set period 20.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold 0.1 [get_clocks clk]

# PORTS
set inputs [delete_from_list [all_inputs] [get_ports clk]]
set_input_delay [expr {0.2 * $period}] -clock clk $inputs
set_output_delay [expr {0.2 * $period}] -clock clk [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 $inputs
set_load 0.02 [all_outputs]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05
