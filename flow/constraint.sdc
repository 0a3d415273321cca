# Sequencer constraints, times in ns and loads in pF

# clock
create_clock -name clk -period 200 [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# inputs
# The comparator resolves 1 to 5 ns after the rising edge, and its decision is
# taken on the falling edge, so d keeps almost half a period of setup margin.
set_input_delay -clock clk -max 5 [get_ports d]
set_input_delay -clock clk -min 1 [get_ports d]
set_input_delay -clock clk -max 40 [get_ports {test reset_n}]
set_input_delay -clock clk -min 1 [get_ports {test reset_n}]

# outputs
set_output_delay -clock clk -max 20 [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05
