Slicer hysteresis from the SR latch
===================================

A NAND SR latch driven straight from the StrongARM outputs, with the decision nets at the top of
each stack, loaded those outputs differently depending on the stored bit. The slicer showed more
than 5 mV of hysteresis, and +-5 mV inputs never flipped q. The decision nets now drive the
bottom of each stack and the pull-up is smaller, which leaves +-0.85 mV. The error slicer, whose
pairs have less gain, still showed +-4.4 mV at the fast corner. A pull-up PMOS at l = 0.18, with
its higher threshold, stays off while both outputs dip early in a decision and brings it to
+-1.2 mV.
