# fg_testctl at 10 MHz on test_clk

set period 100.0

create_clock -name test_clk -period $period [get_ports test_clk]
set_clock_uncertainty 0.25 [get_clocks test_clk]
set_clock_transition 1.0 [get_clocks test_clk]

# tester inputs
# The minimum delay of zero lets test_data and test_load change at the rising edge itself.
set inputs [get_ports {test_data test_load rst_n}]
set_input_delay -max 30.0 -clock test_clk $inputs
set_input_delay -min 0.0 -clock test_clk $inputs
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs
set_input_transition 1.0 [get_ports test_clk]

# switch drivers
set outputs [all_outputs]
set_output_delay -max 20.0 -clock test_clk $outputs
set_output_delay -min 0.0 -clock test_clk $outputs
set_load 0.02 $outputs
