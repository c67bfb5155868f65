* ------------------------------------------------------------------
* rx_bias.spice  behavioural stand-in of the bias
* ------------------------------------------------------------------
.subckt rx_bias iref pd nbias_ctle nbias_clk nbias_dac vcm vdd vss
rref iref vss 7k
bctle nbias_ctle vss v = v(pd, vss) > 0.9 ? 0 : 0.7
vclk nbias_clk vss 0.7
vdac nbias_dac vss 0.7
vcm0 vcmi vss 1.2
rcm vcmi vcm 200
.ends rx_bias
