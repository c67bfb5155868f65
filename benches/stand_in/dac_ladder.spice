* ------------------------------------------------------------------
* dac_ladder.spice  behavioural stand-in of the threshold DAC
* ------------------------------------------------------------------
.subckt dac_ladder code5 code4 code3 code2 code1 code0 range nbias vthp vthn vdd vss
bv level vss v = ((v(code0) > 0.9 ? 1 : 0) + (v(code1) > 0.9 ? 2 : 0) + (v(code2) > 0.9 ? 4 : 0) + (v(code3) > 0.9 ? 8 : 0) + (v(code4) > 0.9 ? 16 : 0) + (v(code5) > 0.9 ? 32 : 0)) / 63 * 0.3 * (v(range) > 0.9 ? 2 : 1)
bp vthp vss v = 1.0 + 0.5*v(level)
bn vthn vss v = 1.0 - 0.5*v(level)
.ends dac_ladder
