* ------------------------------------------------------------------
* ctle_peak.spice  behavioural stand-in of the peaking stage
* ------------------------------------------------------------------
.subckt ctle_peak inp inn outp outn gdc4 gdc3 gdc2 gdc1 gdc0 half pd nbias vdd vss
* fixed gDC of -9 dB; the code pins are ignored
ein n1 vss inp inn 1
r1 n1 n2 1818
c1 n1 n2 3.53e-13
r2 n2 vss 1000
ebuf1 n3 vss n2 vss 1
rp1 n3 n4 1k
cp1 n4 vss 1.499e-13
ebuf2 n5 vss n4 vss 1
rp2 n5 n6 1k
cp2 n6 vss 7.958e-14
bop outp vss v = 1.35 + 1.6*v(n6)
bon outn vss v = 1.35 - 1.6*v(n6)
.ends ctle_peak
