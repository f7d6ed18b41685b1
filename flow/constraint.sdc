current_design lemixtrim_sar

create_clock -name clk -period 20.0 [get_ports clk]
set_clock_uncertainty 0.2 [get_clocks clk]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [all_inputs]
set_load 0.02 [all_outputs]

# inputs
set launched [get_ports {rst_n start auto trim_pins[*]}]
set_input_delay -clock clk -max 4.0 $launched
set_input_delay -clock clk -min 0.5 $launched

# comp settles after the strobe, which rises on the falling edge
set_input_delay -clock clk -clock_fall -max 6.0 [get_ports comp]
set_input_delay -clock clk -clock_fall -min 1.0 [get_ports comp]

# outputs
set_output_delay -clock clk -max 4.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]
