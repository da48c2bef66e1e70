current_design malsen_ctrl

# The decode has no clock. A virtual one with input and output delays gives its
# paths finite slacks, and the -min delays set the hold requirement.
create_clock -name vclk -period 10

set_input_delay -clock vclk -max 3.0 [all_inputs]
set_input_delay -clock vclk -min 0.3 [all_inputs]
set_output_delay -clock vclk -max 3.0 [all_outputs]
set_output_delay -clock vclk -min 0.0 [all_outputs]
set_load 0.02 [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
