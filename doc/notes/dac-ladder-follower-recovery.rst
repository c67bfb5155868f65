Threshold follower recovery after the kick
==========================================

Once vthp and vthn were coupled to the slicer inputs, each pmos follower in dac_ladder had its output
kicked down at every rising clock edge. A source follower of this kind pulls up only with its bias
current, so the outputs recovered over several hundred picoseconds, and the common-mode loop,
which holds their mean, left them resting 60 to 95 mV above the data inputs before each edge
(threshold testbench, tt). Each follower output is now held by its own capacitor and reaches vthp or
vthn through about 300 ohm, so the kick moves vthp and vthn without moving the followers. A 2 kohm
resistor there was also tried and left the threshold common mode 70 mV under the data inputs while
the clock was high, because the threshold pair's own charge then dominated.
