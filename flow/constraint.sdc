current_design pomelo_seq

# 20 MHz system clock
create_clock -name clk -period 50.0 [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks clk]
set_clock_transition 0.15 [get_clocks clk]

# inputs from registers on the same clock, outputs into the ladder drivers
set_input_delay -max 10.0 -clock clk [delete_from_list [all_inputs] [get_ports clk]]
set_input_delay -min 0.5 -clock clk [delete_from_list [all_inputs] [get_ports clk]]
set_output_delay -max 10.0 -clock clk [all_outputs]
set_output_delay -min 0.0 -clock clk [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [delete_from_list [all_inputs] [get_ports clk]]
set_load 0.02 [all_outputs]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05
