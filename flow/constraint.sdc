current_design sense_gain_ctrl

# CLOCK
create_clock -name clk -period 50.0 [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks clk]
set_clock_transition 0.5 [get_clocks clk]

# PORTS
# The request and the reset are asynchronous, and each enters through two flip-flops.
set_input_delay 0.0 -clock clk [get_ports {gain_low_req rst_n}]
set_false_path -from [get_ports {gain_low_req rst_n}]
set_output_delay 10.0 -clock clk [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05
