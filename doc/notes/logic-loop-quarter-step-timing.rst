Quarter-code step in the phase recurrence
=========================================

The tracking gear's early step of 1/4 code was first added to the phase register itself, which
grew to 8 bits with steps of up to 6 quarter codes and a 3-bit add at the bottom of the
recurrence. ``yosys -c rtl/time_loop_filter.tcl`` then gave a worst slack of -0.06 ns at
ss_100C_1v60 after placement and sizing, where the 7-bit register had +0.23 ns. A version that
also decoded the interpolator lines of each candidate sum, so that a vote reached the lines in
one cycle, gave -1.21 ns on the phase register and -1.58 ns on the lines. The quarter-code bit is
now a 1-bit register outside the add, which selects between two sums already formed, and the
lines are registered from the code a cycle later as before. The same script then gives +0.20 ns
at ss_100C_1v60 and -4.0 ns at ss_n40C_1v40, against +0.23 ns and -3.9 ns before the change.
