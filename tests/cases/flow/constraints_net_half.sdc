create_clock -name clk_div -period 4.0000 [get_ports {clk_div}]
set_timing_derate -cell_delay -early 0.9500
set_timing_derate -cell_delay -late 1.0500
set_timing_derate -net_delay -early 0.9750
set_timing_derate -net_delay -late 1.0250
set_timing_derate -cell_delay -late 1.1000 [get_cells {pll_stub}]
