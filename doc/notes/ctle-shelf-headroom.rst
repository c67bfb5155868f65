ctle_shelf degeneration headroom
================================

At about 0 dB of stage gain the shelf's degeneration resistor needs about as much voltage as its
load drop, near 0.45 V. With a series resistor R0 that carried the bias current, no headroom was
left for the tail. The tails now sit on the sources and R0 lies between the sources and the shelf
network, so it carries no bias current.
