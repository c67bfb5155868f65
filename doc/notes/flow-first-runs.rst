The logic flow's first runs: word padded for hold, then a routing overflow
===========================================================================

The first run of the ``flow`` bench padded word and word_valid with 51 hold buffers. The stock
flow repairs both Liberty corners in one session, and there the forwarded word_clk took the slow
corner's latency at the fast corner too, so the strobe stood about 2 ns late and hold looked
short by as much. The post-tree repair (``flow/post_cts.tcl``) now leaves the hold of paths into
word_clk to the sign-off sessions, which time one corner each and still check it. Those buffers
had also crowded the clock root, and the incremental global route after timing repair overflowed
two gcells beside it by one track at the platform's placement density of 0.60. The flow places at
0.50, and no later run overflowed.
