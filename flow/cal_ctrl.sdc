# Calibration logic constraints, 8 MHz
current_design cal_ctrl

set clk_period 125.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# boundary
set data_inputs [get_ports {bw[*] rst_n}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

set_input_delay -clock clk -max [expr {0.2 * $clk_period}] $data_inputs
set_input_delay -clock clk -min 0.0 $data_inputs
set_output_delay -clock clk -max [expr {0.2 * $clk_period}] [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# The detector latch output is asynchronous and enters a two-register synchroniser,
# so it keeps a bound on its wire and no hold check.
set_max_delay 5.0 -ignore_clock_latency -from [get_ports sign]
set_false_path -hold -from [get_ports sign]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
