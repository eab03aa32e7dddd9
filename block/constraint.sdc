# The block has no register, so a virtual clock times it port to port.
create_clock -name vclk -period 10
set_input_delay 2 -clock vclk [all_inputs]
set_output_delay 2 -clock vclk [all_outputs]
set_driving_cell -lib_cell uctox_hv__buf_2 -pin X [all_inputs]
set_load 0.05 [all_outputs]
