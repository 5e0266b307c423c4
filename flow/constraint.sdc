# Sequencer constraints
current_design sequencer
source /opt/signoff/sdc.tcl

set clk_period 0.8333

# Clock at 1.2 GHz
create_clock -name clk -period $clk_period [get_ports clk]

# Drive, loads and derate
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.43 [get_ports {en[0] en[2] en[4] en[6]}]
set_load 0.29 [get_ports {en[1] en[3] en[5] en[7]}]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Enables settle within the cycle, counted from the registers' mean clock arrival
set outside [at_mean_arrival clk]
set_output_delay {*}$outside -max 0.0 [get_ports {en[*]}]
set_output_delay {*}$outside -min 0.0 [get_ports {en[*]}]

# Asynchronous inputs, bounded to one period
# The input delay only gives the bound its reference clock.
set async_inputs [get_ports {rst_n test_freeze}]
set_input_delay -clock clk 0.0 $async_inputs
set_max_delay $clk_period -ignore_clock_latency -from $async_inputs
set_false_path -hold -from $async_inputs

# test_code is captured every clock and used only in the first synchronized frozen clock, while the
# tester holds it still, so it is bounded to one period like the asynchronous inputs.
set test_inputs [get_ports {test_code[*]}]
set_input_delay -clock clk 0.0 $test_inputs
set_max_delay $clk_period -ignore_clock_latency -from $test_inputs
set_false_path -hold -from $test_inputs
