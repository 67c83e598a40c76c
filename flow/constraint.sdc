# Self-test logic timing
current_design selftest

# modulator clock, 10.24 MHz
set clock_period 97.656
create_clock -name clk -period $clock_period [get_ports clk]
set_clock_uncertainty 0.5 [get_clocks clk]

# BIT leaves the DAC's flip-flop 0.1 T after the edge; the pins come from the tester
set_input_delay [expr $clock_period * 0.2] -clock clk [delete_from_list [all_inputs] [get_ports clk]]
set_output_delay [expr $clock_period * 0.2] -clock clk [all_outputs]
set_load 0.02 [all_outputs]

# 5 % derate on every path, both corners
set_timing_derate -early 0.95
set_timing_derate -late 1.05
