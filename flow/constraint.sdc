# Trim search at the 10 MHz test clock

current_design reuref_trim_search

set period 100.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks clk]

# tester pins, 20% of the period either side
set tester_inputs [list [get_ports rst_n] [get_ports start] [get_ports above]]
set_input_delay [expr {0.2 * $period}] -clock clk $tester_inputs
set_output_delay [expr {0.2 * $period}] -clock clk [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $tester_inputs
set_load 0.02 [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
