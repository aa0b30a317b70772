# adc_ctrl timing, 20 MHz
create_clock -name clk -period 50 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
set_clock_transition 0.2 [get_clocks clk]

# 5% on-chip variation on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Ports
set sync_inputs [get_ports {rst_n start test_mode}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]
set_input_delay 10 -clock clk $sync_inputs
set_output_delay 10 -clock clk [all_outputs]

# The comparator output is asynchronous to clk and lands on the first stage of
# a two-flop synchroniser. A hold check means nothing for it, and the setup
# check is replaced by a bound on the wire so that the routing does not eat
# into the synchroniser's resolution time.
set_input_delay 0 -clock clk [get_ports comp]
set_max_delay 5 -ignore_clock_latency -from [get_ports comp]
set_false_path -hold -from [get_ports comp]
