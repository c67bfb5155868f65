# ------------------------------------------------------------------
# rx_logic.sdc  timing constraints of the lane logic
# ------------------------------------------------------------------

# ------------------------------------------------------------------ clocks
create_clock -name clk_div -period 4.0 [get_ports clk_div]

# word_clk is a register toggled by clk_div and driven to its port, so the host's
# clock is a generated clock on that port and word counts from its pin.
create_generated_clock -name word_clk -source [get_ports clk_div] -divide_by 2 [get_ports word_clk]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# ------------------------------------------------------------------ derates
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late  -cell_delay 1.05
set_timing_derate -early -net_delay  0.95
set_timing_derate -late  -net_delay  1.05

# ------------------------------------------------------------------ environment
set deserialiser [get_ports {dout[*] eout[*]}]
set host_in      [get_ports {reg_addr[*] reg_wdata[*] reg_write}]
set host_out     [get_ports {reg_rdata[*]}]
set analog       [get_ports {pd half gdc[*] gdc2[*] dac[*] dac_range sel[*] si sq}]
set word_out     [get_ports {word[*] word_valid}]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [get_ports {clk_div rst_n}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [concat $deserialiser $host_in]
set_load 0.010 [all_outputs]

# Every budget below counts from the mean clock arrival at the registers, so it
# holds once the tree is built (-reference_pin) and before it (ideal clock).
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk_div]

# ------------------------------------------------------------------ deserialiser
# The deserialiser launches dout and eout on the falling edge of clk_div. Its
# bench puts the last change 0.27 ns after that edge at the slow corner and the
# first 0.08 ns after it at the fast one, with 5 fF loads. -max 1.0 covers the
# wire to the logic as well and leaves 1.0 ns of the half period to the capture
# flops. The deserialiser sees clk_div ahead of the logic's tree, whose insertion
# delay reached about 1.7 ns at ss_n40C_1v60 after routing, so a word can reach
# the logic up to about 1.6 ns before the mean arrival (-min -1.6).
set_input_delay {*}$outside -clock_fall -max  1.0 $deserialiser
set_input_delay {*}$outside -clock_fall -min -1.6 $deserialiser

# ------------------------------------------------------------------ host register port
# The host drives and samples the port in the clk_div domain. A quarter of the
# period on each side is left to its flops and wires, and the other half to the
# read multiplexer from reg_addr to reg_rdata. Its flops change no earlier than
# their clock-to-output, at least 0.1 ns at ff.
set_input_delay  {*}$outside -max 1.0 $host_in
set_input_delay  {*}$outside -min 0.1 $host_in
set_output_delay {*}$outside -max 1.0 $host_out
set_output_delay {*}$outside -min 0.0 $host_out

# ------------------------------------------------------------------ analog block codes
# The CTLE, DAC and interpolator codes are not clocked where they arrive. Each
# must settle within half a period of the edge that launched it, so that the
# block has the other half before the next code, and none has a hold need.
set_output_delay {*}$outside -max 2.0 $analog
set_output_delay {*}$outside -min 0.0 $analog

# ------------------------------------------------------------------ word port
# word and word_valid change on the falling edge of word_clk and the host
# captures them on its rising edge, one clk_div period later. The budgets hold
# the host's setup (1.0 ns) and hold (1.0 ns) at the word_clk pin.
set_output_delay -clock word_clk -max  1.0 $word_out
set_output_delay -clock word_clk -min -1.0 $word_out

# The gearbox loads word only at the clk_div edge where word_clk falls, so the
# next change comes one clk_div period after the host's capture edge and not at
# that edge. Hold is checked against that change.
set_multicycle_path -hold -start 1 -from [get_clocks clk_div] -to [get_clocks word_clk]

# The word_clk pin is also a register output of clk_div. It gets the codes'
# budget, which keeps it within half a period of the clk_div edge.
set_output_delay {*}$outside -max 2.0 [get_ports word_clk]
set_output_delay {*}$outside -min 0.0 [get_ports word_clk]

# ------------------------------------------------------------------ reset
# rst_n gets a clock only so that every input has one. Its release is
# asynchronous and is retimed by rx_reset_sync, whose outputs are timed for
# recovery and removal at every register that they reset.
set_input_delay {*}$outside 0.0 [get_ports rst_n]

# The pin's own bound, one period to both synchroniser stages, keeps its route
# short and buffered. The release has no hold relation to clk_div.
set_max_delay 4.0 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
