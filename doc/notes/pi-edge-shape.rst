Interpolator INL from exponential edges
=======================================

With a buffer time constant of 250 ps the interpolator's input edges were still steepening when
the other phase crossed, so the phase steps came about 2 LSB early in each quadrant and INL
reached 2.1 LSB at the fast corner. A time constant of about 0.8 ns, with linear pairs that take
the whole swing, gives near-linear ramps and an INL of about 0.8 LSB. A resistor that lowered the
buffer's output common mode by 150 mV also left the cell current sources at 0.27 V at the slow
corner and cost about 10 % of their current. It was removed, which raises the source node to
0.50 V.
