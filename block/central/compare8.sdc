# The block has no register, so a virtual clock times the ports against each
# other. The period is in the Liberty's nanoseconds and is set by the slow
# corner, which the flow times beside the typical one.
create_clock -name virtual -period 25000
set_input_delay 1000 -clock virtual [all_inputs]
set_output_delay 1000 -clock virtual [all_outputs]
set_load 0.005 [all_outputs]
