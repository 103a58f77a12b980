# eg_seq constraints for the stock flow

create_clock -name clk -period 62.5 [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Boundary
# Every input comes through a kit sg13g2_buf_1 in the macro, and each output
# drives one kit buffer or inverter.
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Asynchronous inputs
# PD and GOOD reset the synchroniser directly and are released through it, so
# their paths keep a 5 ns bound on the wiring and no hold check.
set_input_delay 0 -clock clk [get_ports {pd good}]
set_max_delay 5 -ignore_clock_latency -from [get_ports {pd good}]
set_false_path -hold -from [get_ports {pd good}]

# Outputs, a fifth of the period outside the block
set_output_delay -max 12.5 -clock clk [all_outputs]
set_output_delay -min 0 -clock clk [all_outputs]
