* ------------------------------------------------------------------
* clkbuf.spice  CML-to-CMOS clock converter and split clock drivers
* ------------------------------------------------------------------

* ==================================================================
* Gated slicer clock driver
* ==================================================================
.subckt clkbuf_gated a pd y vdd vss

* NOR2, low while pd = 1
* pd sits at the top of the pull-up stack and is static in operation, so it adds
* the same series resistance to every slicer clock and no skew between them.
XMpd  m  pd vdd vdd sky130_fd_pr__pfet_01v8 w=14 l=0.15 ad=4.06 as=4.06 pd=28.58 ps=28.58   $ series pair, 100 ps rise into 70 fF
XMpa  y  a  m   vdd sky130_fd_pr__pfet_01v8 w=14 l=0.15 ad=4.06 as=4.06 pd=28.58 ps=28.58
XMna  y  a  vss vss sky130_fd_pr__nfet_01v8 w=4  l=0.15 ad=1.16 as=1.16 pd=8.58  ps=8.58    $ sets the trip point for 50 % duty
XMnd  y  pd vss vss sky130_fd_pr__nfet_01v8 w=1  l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58    $ only holds the clock low

.ends clkbuf_gated

* ==================================================================
* Deserialiser clock driver
* ==================================================================
.subckt clkbuf_driver a y vdd vss
XMp   y  a  vdd vdd sky130_fd_pr__pfet_01v8 w=2  l=0.15 ad=0.58 as=0.58 pd=4.58  ps=4.58
XMn   y  a  vss vss sky130_fd_pr__nfet_01v8 w=1  l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58
.ends clkbuf_driver

* ==================================================================
* Converter and drivers
* ==================================================================
.subckt clkbuf inp inn pd nbias clk_e clk_o clk_x clk_d clkb_d vdd vss

* input coupling, 100 fF and 10 kohm to the interpolator's own common mode
* The interpolator's differential offset (14.5 mV sigma at tt) would reach the limiting
* stages and skew the duty cycle, so it is blocked here, where the signal is still linear.
XCip  inp gp sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XCin  inn gn sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XRgp  icm gp vss sky130_fd_pr__res_high_po_0p35 l=10
XRgn  icm gn vss sky130_fd_pr__res_high_po_0p35 l=10
XRcp  inp icm vss sky130_fd_pr__res_high_po_0p35 l=51    $ centre tap, 50 kohm a side
XRcn  inn icm vss sky130_fd_pr__res_high_po_0p35 l=51
XCicm icm vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* first preamplifier, 4 units = 200 uA, gm/ID 11, gain about 2 into 2 kohm
* It also rejects the interpolator's common-mode ripple at twice the clock rate,
* which would otherwise shift the duty cycle of each single-ended path.
XMap  pan gp ptail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMan  pap gn ptail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMpt  ptail nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4
XRpp  vdd pap vss sky130_fd_pr__res_high_po_1p41 l=7.47
XRpn  vdd pan vss sky130_fd_pr__res_high_po_1p41 l=7.47

* interstage coupling to the same common mode, which blocks the first stage's offset
XChp  pap hp sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XChn  pan hn sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XRhp  icm hp vss sky130_fd_pr__res_high_po_0p35 l=10
XRhn  icm hn vss sky130_fd_pr__res_high_po_0p35 l=10

* second preamplifier, 6 units = 300 uA, gm/ID 13 at l=0.25, gain about 4 into 2.2 kohm
* It limits, so its own offset becomes duty-cycle error that the coupling below
* removes only in part. The long, wide pair keeps that offset small.
XMbp  qan hp qtail vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.25 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMbn  qap hn qtail vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.25 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMqt  qtail nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=6
XRqp  vdd qap vss sky130_fd_pr__res_high_po_1p41 l=8.4
XRqn  vdd qan vss sky130_fd_pr__res_high_po_1p41 l=8.4

* trip-point replica, half a first inverter at the same length and ratio
* Its mismatch moves both paths alike and leaves the spacing, so it need not be large.
XMrp  vm vm vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMrn  vm vm vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCvm  vm vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* ac coupling, 200 fF and 5 kohm to the replica
XCcp  qap ap sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCcn  qan an sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XRbp  vm ap vss sky130_fd_pr__res_high_po_0p35 l=5
XRbn  vm an vss sky130_fd_pr__res_high_po_0p35 l=5

* first inverters, biased at their own trip point
* Four times the former 0.5/0.15 pair (m=2), so b1 switches in about 100 ps from a
* 2 mV/ps input and both trip point and delay mismatch fall. The kit draws one mismatch
* per instance, so widths rather than m are what the mismatch samples see.
XM1pp b1p ap vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM1pn b1p ap vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM1np b1n an vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM1nn b1n an vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* second inverters, four times the keepers so the keepers only steer the crossing
XM2pp b2p b1p vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM2pn b2p b1p vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM2np b2n b1n vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM2nn b2n b1n vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* cross-coupled keepers pull the two paths into complementary crossings
XK2pp b2n b2p vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XK2pn b2n b2p vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XK2np b2p b2n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XK2nn b2p b2n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* third inverters, each phase drives three clock drivers
XM3pp b3p b2p vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
XM3pn b3p b2p vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM3np b3n b2n vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
XM3nn b3n b2n vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

* second keepers, half the third inverters
XK3pp b3n b3p vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XK3pn b3n b3p vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XK3np b3p b3n vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XK3nn b3p b3n vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* slicer clock drivers, one per slicer, 58 fF of clock input and 10 fF of route each
Xge   b3p pd clk_e vdd vss clkbuf_gated
Xgx   b3p pd clk_x vdd vss clkbuf_gated
Xgo   b3n pd clk_o vdd vss clkbuf_gated

* dummy driver on the odd phase
* It gives b3n the same three drivers and loads as b3p, so the even and odd
* edges leave the converter one UI apart.
Xgy   b3n pd clk_y vdd vss clkbuf_gated

* deserialiser drivers, never gated, 3 fF of inverter input and 10 fF of route each
Xdd   b3p clk_d  vdd vss clkbuf_driver
Xddb  b3n clkb_d vdd vss clkbuf_driver

* dummy load, the clock input of one slicer with its drains on the rails
XMyt  vss clk_y vss vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 nf=6 ad=4.35 as=5.8  pd=31.74 ps=42.32
XMyr  vdd clk_y vdd vdd sky130_fd_pr__pfet_01v8     w=3  l=0.15 m=4  ad=0.87 as=0.87 pd=6.58  ps=6.58
XCy   clk_y vss sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4   $ 13.3 fF at tt: a slicer clock input's own 3 fF and 10 fF of route

.ends clkbuf
