* ------------------------------------------------------------------
* pi.spice  behavioural stand-in of the interpolator
* ------------------------------------------------------------------
.subckt pi clkip clkin clkqp clkqn sel15 sel14 sel13 sel12 sel11 sel10 sel9 sel8 sel7 sel6 sel5 sel4 sel3 sel2 sel1 sel0 si sq half nbias outp outn vdd vss
* inputs slowed to about 150 ps so that the weighted sum interpolates
ei ai vss clkip clkin 1
ri ai fi 1k
ci fi vss 150f
eq aq vss clkqp clkqn 1
rq aq fq 1k
cq fq vss 150f
bw wi vss v = ((v(sel0) > 0.9 ? 1 : 0) + (v(sel1) > 0.9 ? 1 : 0) + (v(sel2) > 0.9 ? 1 : 0) + (v(sel3) > 0.9 ? 1 : 0) + (v(sel4) > 0.9 ? 1 : 0) + (v(sel5) > 0.9 ? 1 : 0) + (v(sel6) > 0.9 ? 1 : 0) + (v(sel7) > 0.9 ? 1 : 0) + (v(sel8) > 0.9 ? 1 : 0) + (v(sel9) > 0.9 ? 1 : 0) + (v(sel10) > 0.9 ? 1 : 0) + (v(sel11) > 0.9 ? 1 : 0) + (v(sel12) > 0.9 ? 1 : 0) + (v(sel13) > 0.9 ? 1 : 0) + (v(sel14) > 0.9 ? 1 : 0) + (v(sel15) > 0.9 ? 1 : 0)) / 16
bs mix vss v = v(wi)*v(fi)*(v(si) > 0.9 ? -1 : 1) + (1 - v(wi))*v(fq)*(v(sq) > 0.9 ? -1 : 1)
bop outp vss v = 1.3 + 0.3*tanh(4*v(mix))
bon outn vss v = 1.3 - 0.3*tanh(4*v(mix))
.ends pi
