# ------------------------------------------------------------------
# post_cts.tcl  port budgets on the built tree, then timing repair
# ------------------------------------------------------------------

# The SDC's budgets take their reference pin from the tree once it is built.
set ::clock_tree_built 1
source $::env(RX_LOGIC_SDC)

# Both corners share this session, so the forwarded word_clk takes the slow
# corner's latency at the fast corner too, and word would be padded against a
# strobe about 2 ns late. Its hold is timed one corner at a time after the flow.
set_false_path -hold -to [get_clocks word_clk]

estimate_parasitics -placement

repair_timing_helper

set result [catch { detailed_placement } message]
if {$result != 0} {
    error "detailed placement after post-CTS repair failed: $message"
}
check_placement -verbose
estimate_parasitics -placement
