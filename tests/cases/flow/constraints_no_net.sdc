create_clock -name clk_div -period 8.0000 [get_ports {clk_div}]
set_timing_derate -cell_delay -early 0.9500
set_timing_derate -cell_delay -late 1.0500
