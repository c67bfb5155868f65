* rx_bias operating point with pd low and high
* ------------------------------------------------------------------
* rx_bias_op.spice  bias nets, vcm and power of rx_bias
* ------------------------------------------------------------------
.include ../../../build/char/header_tt.spice
.include ../../../ip/rx_bias.spice

* ------------------------------------------------------------------ supplies and reference
Vdd    vdd   0     {vdd}
Vss    vss   0     0
Vref   vddr  0     {vdd}
Iref   vddr  iref  100u
Rref   vddr  iref  1meg
Vpd    pd    0     0
Xbias  iref pd nctle nclk ndac vcm vdd vss rx_bias

* ------------------------------------------------------------------ unit-device mirrors at 0.6 V
XL1    dl1   nctle vss   vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XL2    dl2   nclk  vss   vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XL3    dl3   ndac  vss   vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Vl1    dl1   0     0.6
Vl2    dl2   0     0.6
Vl3    dl3   0     0.6

* ------------------------------------------------------------------ unit diode at 50 uA for comparison
Iunit  vddr  unit  50u
XU     unit  unit  vss   vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

.control
set num_threads=1
let supply = @vdd[dc]
op
let vcm_v = v(vcm)
let nbias_error_mv = 1000*(v(nclk) - v(unit))
let mirror_ctle_ua = -1e6*i(vl1)
let mirror_clk_ua = -1e6*i(vl2)
let mirror_dac_ua = -1e6*i(vl3)
let power_uw = -1e6*i(vdd)*supply
echo "vcm_v = $&vcm_v"
echo "nbias_error_mv = $&nbias_error_mv"
echo "mirror_ctle_ua = $&mirror_ctle_ua"
echo "mirror_clk_ua = $&mirror_clk_ua"
echo "mirror_dac_ua = $&mirror_dac_ua"
echo "power_uw = $&power_uw"
alter vpd dc = $&supply
op
let pd_nbias_ctle_v = v(nctle)
let pd_mirror_clk_ua = -1e6*i(vl2)
let pd_mirror_dac_ua = -1e6*i(vl3)
echo "pd_nbias_ctle_v = $&pd_nbias_ctle_v"
echo "pd_mirror_clk_ua = $&pd_mirror_clk_ua"
echo "pd_mirror_dac_ua = $&pd_mirror_dac_ua"
.endc
.end
