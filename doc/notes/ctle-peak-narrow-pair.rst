ctle_peak input pair narrowed too far
=====================================

Shrinking the ctle_peak input pair from w = 72 to w = 48, to cut its 145 fF of input capacitance
a side, raised its Vgs and put the tails near triode at the slow corner. Their low output
resistance shunted the large degeneration resistance, and the gDC range fell from 15.7 to
14.1 dB. Scaling the bank won back only 0.3 dB, so the pair went back to w = 72 with a range of
15.1 dB. A tail with a lower Vdsat, such as a local long-channel mirror, would let the pair shrink
and would also help the stage's linearity at the slow corner.
