ctle_peak gDC steps
===================

A plain binary degeneration string in ctle_peak stepped by 1.2 dB at its first code and could not
reach -15 dB with every step under 1 dB. The weights of the four lower bits now depend on gdc4,
which gives steps of 0.28 to 0.93 dB over more than 15.6 dB, monotonic at every corner. Note also
that ngspice ignores m= and mult= on the res_high_po subcircuits, so parallel resistors are
written as separate instances.
