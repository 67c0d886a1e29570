# The block has no register, so a virtual clock times the ports against each
# other. The period is in the Liberty's nanoseconds, at 0.5 V.
create_clock -name virtual -period 2000
set_input_delay 200 -clock virtual [all_inputs]
set_output_delay 200 -clock virtual [all_outputs]
set_load 0.005 [all_outputs]
