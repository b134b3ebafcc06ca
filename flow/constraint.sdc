current_design sequencer

# CLOCK
create_clock -name clk -period 1000 [get_ports clk]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# INPUTS
set synchronous_inputs [get_ports {start code[*] rst_n latch_q clock_stopped insert_en above below}]
set_input_delay -clock clk -max 300 $synchronous_inputs
set_input_delay -clock clk -min 10 $synchronous_inputs

# por_n comes from the supply monitor at any time and only clears the registers, so neither
# its assertion nor its release is timed against clk
set_false_path -from [get_ports por_n]

# OUTPUTS
set_output_delay -clock clk -max 200 [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]
