Channel transient instability
=============================

A 200 ns PRBS transient of the channel diverged after 80 to 98 ns with a maximum step of 10 ps.
The short lossless T lines of the via barrel (6.7 ps), stub (20 ps) and connector (32 ps) became
unstable once the time step exceeded their delay. They were replaced by LC pi ladders of 4 ps
sections, and the run is stable with a 20 ps step.
