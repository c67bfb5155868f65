Interpolator bench measured before the clock buffer settled
===========================================================

The interpolator bench first measured code 0 before the AC-coupled bias of clkbuf had settled,
which gave a false step of 0.24 LSB at the wrap and 9 ps of skew at the slow corner, and it took
duty cycle across a code change. The clocks now start from mid-supply, so the operating point
lies near the running average, and duty cycle is taken only from a rise and fall inside one
code's window.
