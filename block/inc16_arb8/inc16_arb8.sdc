# the block has no register, so a virtual clock times input to output
create_clock -name virtual_clock -period 3.0
set_input_delay 0.3 -clock virtual_clock [all_inputs]
set_output_delay 0.3 -clock virtual_clock [all_outputs]
set_driving_cell -lib_cell BUF_2 -pin X [all_inputs]
set_load 0.005 [all_outputs]
