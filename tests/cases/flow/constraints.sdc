###############################################################################
# Created by write_sdc
###############################################################################
current_design rx_logic
###############################################################################
# Timing Constraints
###############################################################################
create_clock -name clk_div -period 4.0000 [get_ports {clk_div}]
set_propagated_clock [get_clocks {clk_div}]
create_generated_clock -name word_clk -source [get_ports {clk_div}] -divide_by 2 [get_ports {word_clk}]
set_propagated_clock [get_clocks {word_clk}]
set_max_delay -ignore_clock_latency\
    -from [get_ports {rst_n}] 4.0000
###############################################################################
# Environment
###############################################################################
set_load -pin_load 0.0100 [get_ports {pd}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
