create_clock -name clk_div -period 4.0000 [get_ports {clk_div}]
set_timing_derate -early 1.0500
set_timing_derate -late 0.9500
