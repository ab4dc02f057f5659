# the stock flow reads clk_period for its synthesis target
set clk_period 100.0

create_clock -name phi1 -period $clk_period [get_ports phi1]
set_clock_uncertainty -setup 0.2 [get_clocks phi1]
set_clock_uncertainty -hold 0.05 [get_clocks phi1]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# 5% derate, late and early, on cells and nets
set_timing_derate -late 1.05
set_timing_derate -early 0.95

# pd is asynchronous to phi1: it resets the flops and gates the clock, and
# its release is synchronised, so it is held to a bound with no hold check
set_input_delay 0.0 -clock phi1 [get_ports pd]
set_max_delay 10.0 -ignore_clock_latency -from [get_ports pd]
set_false_path -hold -from [get_ports pd]

# outputs settle within 40 ns of the phi1 rise, inside phase 1
set_output_delay -max [expr {$clk_period - 40.0}] -clock phi1 [all_outputs]
set_output_delay -min 0.0 -clock phi1 [all_outputs]
