# jlc_block constraints: a 500 MHz clock at clk, data launched and captured by it.
create_clock -name clk -period 2.0 [get_ports clk]
set_propagated_clock [all_clocks]
set_input_delay 0.2 -clock clk [get_ports {en[*] d[*] s}]
set_output_delay 0.2 -clock clk [all_outputs]
set_input_transition 0.05 [all_inputs]
set_load 0.01 [all_outputs]
# On-chip variation: late paths slowed, early paths sped up.
set_timing_derate -early 0.95
set_timing_derate -late 1.05
