Dummy slicer load reached over the top
======================================

The dummy slicer load sits beside clk_y's driver. Taking clk_y up the same met2 lane as the
other slicer clocks and back over the top in met3 gave it 12.0 fF of wiring against 5.1 fF on
clk_x. The lanes to the top edge are now drawn only for the three real outputs, and clk_y runs
from its driver's output bus to the load in met1, which gives 9.0 fF, most of it the load's own
gate wiring.
