# Calibration engine constraints
current_design fdsm_cal

set clk_period 1000.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Budget a fifth of the period outside on every port
# The bitstream comes from the counter's XOR and rst_n from the power-up reset, both on the same clock,
# so rst_n is timed as a data input and gets recovery and removal checks.
set io_delay [expr {$clk_period * 0.2}]
set inputs [get_ports {rst_n bs}]
set_input_delay $io_delay -clock clk $inputs
set_output_delay $io_delay -clock clk [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X $inputs
set_load 0.01 [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
