* ------------------------------------------------------------------
* ctle_shelf.spice  behavioural stand-in of the shelf
* ------------------------------------------------------------------
.subckt ctle_shelf inp inn outp outn gdc2_2 gdc2_1 gdc2_0 half pd nbias vdd vss
* fixed gDC2 of -2 dB; the code pins are ignored
ein n1 vss inp inn 1
r1 n1 n2 258.9
c1 n1 n2 1.548e-11
r2 n2 vss 1k
bop outp vss v = 1.3 + 0.6*v(n2)
bon outn vss v = 1.3 - 0.6*v(n2)
.ends ctle_shelf
