current_design tanphi_digital

# 8 MHz. The word is sampled on the falling edge, so paths from it to the rising edge have half a period.
create_clock -name clk -period 125 [get_ports clk]
set_clock_uncertainty 0.5 [get_clocks clk]
set_clock_transition 0.2 [get_clocks clk]

# The comparators' SR latches hold d from the rising edge, half a period before the logic samples it
set_input_delay 20 -clock clk [get_ports d*]
set_input_delay 10 -clock clk [get_ports rst_n]
set_output_delay 10 -clock clk [all_outputs]
set_load 0.01 [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_1 [all_inputs]
