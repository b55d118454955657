current_design zardi_sar

# CLOCK
set clk_period 10.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.1 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# ON-CHIP VARIATION
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# INPUTS
# The comparator decides after a rising edge and its output is taken on the next fall.
# Both inputs are also budgeted against the falling edge, because the logic uses both.
set inputs [list [get_ports cmp] [get_ports rst_n]]
set_driving_cell -lib_cell sg13g2_buf_2 -pin X $inputs
set_input_delay -max 2.5 -clock clk $inputs
set_input_delay -min 0.2 -clock clk $inputs
set_input_delay -max 2.5 -clock clk -clock_fall -add_delay $inputs
set_input_delay -min 0.2 -clock clk -clock_fall -add_delay $inputs

# OUTPUTS
# The switch controls move on both edges and feed zardi_drv's buffers.
set_load 0.01 [all_outputs]
set_output_delay -max 1.0 -clock clk [all_outputs]
set_output_delay -min 0.0 -clock clk [all_outputs]
set_output_delay -max 1.0 -clock clk -clock_fall -add_delay [all_outputs]
set_output_delay -min 0.0 -clock clk -clock_fall -add_delay [all_outputs]
