Threshold DAC full scale over corners
=====================================

The ladder's full scale was the external 25 uA times the res_high_po segments, so vthp - vthn at
code 63 followed the resistor corner (340 mV at slow and 285 mV at fast against 300 mV in the
threshold testbench) and the threshold gain spread from 0.77 to 1.25 over corners. The span current
is now vdd/14 across 50 ladder segments, set by its own loop, so the full scale is a ratio of like
resistors times vdd. In an operating point of the ladder alone, vthp - vthn at code 63 is now 294,
310 and 327 mV at slow, tt and fast.

Several bias mistakes were met on the way, each in an operating point of the ladder alone. A
pmos-input amplifier with its inputs at 0.13 V had its load diodes above its sources, so the span
reference moved to vdd/14 under vdd with an nmos-input amplifier, and the pfet that passes the span
current had to grow from w = 4 to w = 40 before the loop could reach its target. An nmos-input
amplifier driving the 0.69 V centre tap put its own input device in triode, so a source follower
now drives the tap and the ladder sink is 10 % stronger than the source, which lets the follower
only source current. The pfet_01v8_lvt loads at l = 2 needed 1.07 V of gate drive and sat in
triode, which left the amplifiers at a gain near 14, so they are now at l = 1. The common-mode sense
resistors loaded the followers differentially, which cost 8 % of full scale at slow, until the
followers were biased from nbias and the resistors raised to about 95 kohm.
