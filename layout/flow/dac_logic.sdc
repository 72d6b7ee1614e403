# dac_logic constraints

current_design dac_logic

# update clock, 5 MHz
create_clock -name update_clock -period 200.0 [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks update_clock]

# code and reset from the chip's digital side, launched on the same clock
set inputs [get_ports {code[*] rst_n}]
set_input_delay -max 100.0 -clock update_clock $inputs
set_input_delay -min 0.0 -clock update_clock $inputs
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs]

# Require the switch bits 5 ns after the edge: the output settling time of
# the DAC is counted from the clock edge, so the register must be quick.
set_output_delay -max 195.0 -clock update_clock [all_outputs]
set_output_delay -min 0.0 -clock update_clock [all_outputs]

# one level shifter input and its wire on each output
set_load 0.03 [all_outputs]

# 5 % derate on every delay
set_timing_derate -early 0.95
set_timing_derate -late 1.05
