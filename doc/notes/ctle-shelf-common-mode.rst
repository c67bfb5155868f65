ctle_shelf output common mode and polarity
==========================================

Resistor loads alone put the shelf output at 1.11 V at the slow corner and 1.48 V at the fast
one, outside the slicers' window, because res_high_po moves by +19 % and -16 % over the corners on
top of the supply. A common-mode loop now feeds current into the tail nodes so that the output
tracks 8/11 of vdd, and the feed devices' capacitance is hidden behind Cs. The loop's load first
used pfet_01v8, whose threshold of about 1 V pushed the input pair into triode, and pfet_01v8_lvt
fixed it. The first shelf was also inverting, which the phase of its low-frequency response
showed, and its cascode drains were crossed.
