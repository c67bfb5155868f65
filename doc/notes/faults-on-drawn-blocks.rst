Planted faults on the drawn blocks
==================================

Once pi and clkbuf got their layout keys, every bench of the lane's configuration simulated their
extracted netlists. The planted faults ``pi_cell_outputs_crossed`` and ``odd_clock_on_even_phase``
still patched only ``ip/pi.spice`` and ``ip/clkbuf.spice``, so in the clean-clone run on the commit
that drew the clock path neither was seen: the smallest interpolator step stayed at 0.57 LSB and
the idle restart at 1.55 us, and the faults check failed.

Crossing one unit cell's outputs in the drawn array as well was tried. The crossed cell's output
stubs then meet the stubs of the cell facing it across the channel, and LVS reported outp and
outn shorted. The clock buffer's two halves are one mirrored cell, so feeding the odd driver
from the even phase cannot be drawn as a one-line slip either.

Each of the two patches now also clears its block's layout key in the copy's configuration, so
the copy simulates the patched schematic. In ``signoff run signoff/asabaudlink.toml --only faults``
on a copy of that change, the smallest step fell to -1.56 LSB and the idle restart rose to 18 us.
The drawn layout has its own planted fault, caught by LVS in the clock configuration.
