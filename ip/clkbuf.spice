* ------------------------------------------------------------------
* clkbuf.spice  CML-to-CMOS clock converter and drivers
* ------------------------------------------------------------------

* ==================================================================
* Converter
* ==================================================================
.subckt clkbuf inp inn pd nbias clk clkb vdd vss

* pd has no load here. clk and clkb feed the slicers and the deserialiser alike,
* so the slicer clocks cannot be stopped without stopping the deserialiser.

* preamplifier, 4 units = 200 uA, gm/ID 11, gain about 2 into 2 kohm
* It also rejects the interpolator's common-mode ripple at twice the clock rate,
* which would otherwise shift the duty cycle of each single-ended path.
XMap  pan inp ptail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMan  pap inn ptail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMpt  ptail nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4
XRpp  vdd pap vss sky130_fd_pr__res_high_po_1p41 l=7.47
XRpn  vdd pan vss sky130_fd_pr__res_high_po_1p41 l=7.47

* trip-point replica, the first inverters are two of these in parallel
XMrp  vm vm vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMrn  vm vm vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XCvm  vm vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* ac coupling, 100 fF and 20 kohm to the replica
XCcp  pap ap sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XCcn  pan an sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XRbp  vm ap vss sky130_fd_pr__res_high_po_0p35 l=20.5
XRbn  vm an vss sky130_fd_pr__res_high_po_0p35 l=20.5

* first inverters, biased at their own trip point
XM1pp b1p ap vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2
XM1pn b1p ap vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=2
XM1np b1n an vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2
XM1nn b1n an vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=2

* second inverters
XM2pp b2p b1p vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM2pn b2p b1p vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM2np b2n b1n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM2nn b2n b1n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* cross-coupled keepers pull the two paths into complementary crossings
XK2pp b2n b2p vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XK2pn b2n b2p vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XK2np b2p b2n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XK2nn b2p b2n vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* third inverters
XM3pp b3p b2p vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM3pn b3p b2p vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM3np b3n b2n vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM3nn b3n b2n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* second keepers, half the third inverters
XK3pp b3n b3p vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XK3pn b3n b3p vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XK3np b3p b3n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XK3nn b3p b3n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* output drivers, about 60 fF each
XM4pp clk  b3p vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM4pn clk  b3p vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM4np clkb b3n vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM4nn clkb b3n vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* wire estimate
Cwpap pap vss 3f
Cwpan pan vss 3f
Cwap  ap  vss 2f
Cwan  an  vss 2f
Cwb3p b3p vss 5f
Cwb3n b3n vss 5f
.ends clkbuf
