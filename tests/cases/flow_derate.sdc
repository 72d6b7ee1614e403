create_clock -name update_clock -period 200.0000 [get_ports {clk}]
set_clock_uncertainty 0.1000 update_clock
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
