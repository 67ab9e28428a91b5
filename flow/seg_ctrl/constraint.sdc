current_design seg_ctrl

create_clock -name clk -period 1000 [get_ports clk]

# above passes the two-flop synchroniser; mode and the outputs cross to the level shifters
set_input_delay 100 -clock clk [delete_from_list [all_inputs] [get_ports clk]]
set_output_delay 100 -clock clk [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
