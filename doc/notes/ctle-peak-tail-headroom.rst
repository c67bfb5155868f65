ctle_peak tail headroom at the slow corner
==========================================

With the input common mode at 0.64 vdd, the split-tail devices of ctle_peak sat at a Vds of
0.32 V against a Vdsat of 0.33 V at the slow corner (1.71 V, 125 C). Their low output resistance
shunted the degeneration bank, and the gDC range fell to 12.3 dB. The vcm divider of rx_bias was
raised to 0.69 vdd and the input pair widened to 72 um, which gives the tails 0.43 V and restores
a range of 15.7 dB at the slow corner.
