ctle_peak output common mode over corners
=========================================

The first output stage of ctle_peak had plain poly loads, and its common mode ran at 1.23 V at
the slow corner and 1.52 V at the fast one, because the supply and the poly resistance move the
same way at each corner. PMOS current loads under a common-mode loop referred to 0.75 vdd fixed
it, and the larger poly loads this allows raised the gain by about 2 dB. The loop amplifier first
used pfet_01v8 at l = 0.5, whose threshold of about 0.98 V starved it and left the output at
1.63 V. It now uses pfet_01v8_lvt at l = 0.35.
