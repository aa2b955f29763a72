current_design tanphi_digital
source /opt/signoff/sdc.tcl

# CLOCK
# 8 MHz. The word is sampled on the falling edge, so paths from it to the rising edge have half a period.
create_clock -name clk -period 125 [get_ports clk]
set_clock_uncertainty -setup 0.5 [get_clocks clk]
set_clock_uncertainty -hold 0.1 [get_clocks clk]
set_clock_transition 0.2 [get_clocks clk]

# Sign-off derate, here too so that the flow repairs against it
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# DRIVE AND LOAD
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_1 [all_inputs]
set_load 0.01 [all_outputs]

# PORTS
# The comparators' SR latches hold d from shortly after the rising edge. Port delays count from the tree's mean
# arrival at the registers once the tree is built.
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max 20 [get_ports d*]
set_input_delay {*}$outside -min 2 [get_ports d*]
set_input_delay {*}$outside -max 10 [get_ports rst_n]
set_input_delay {*}$outside -min 2 [get_ports rst_n]
set_output_delay {*}$outside -max 10 [all_outputs]
set_output_delay {*}$outside -min 0 [all_outputs]
