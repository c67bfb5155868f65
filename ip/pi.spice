* ------------------------------------------------------------------
* pi.spice  current-steering quadrature phase interpolator
* ------------------------------------------------------------------

* ==================================================================
* Input buffer with sign crossbar and slew control
* ==================================================================
.subckt pi_buffer inp inn sign half nbias outp outn vdd vss

* sign inverter
XMsp  signb sign vdd  vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMsn  signb sign vss  vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* crossbar, straight when sign = 0
XTa_n inp signb gatep vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTa_p inp sign  gatep vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTb_n inn signb gaten vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTb_p inn sign  gaten vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTc_n inp sign  gaten vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTc_p inp signb gaten vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTd_n inn sign  gatep vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTd_p inn signb gatep vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* limiting pair, gm/ID 13 at 75 uA each
* lvt devices keep the tail above 0.3 V with CMOS clocks at 0.9 V common mode.
XM1   outn gatep tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM2   outp gaten tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* tail, 3 units = 150 uA
XMt   tail nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=3

* load, 3 kohm per side, 450 mV full swing
XRp   vdd   outp vss sky130_fd_pr__res_high_po_1p41 l=11.8
XRn   vdd   outn vss sky130_fd_pr__res_high_po_1p41 l=11.8

* slew capacitors, 200 fF per side
* With the load this gives a time constant near 0.8 ns, close to a period, so the edges
* are near-linear ramps. Faster exponential edges shrink the steps at each quadrant's end.
XCp   outp vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCn   outn vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* half-rate slew capacitors, switched to vss when half = 1 to double the time constant
XChp  outp halfp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XChn  outn halfn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XMhp  halfp half vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMhn  halfn half vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends pi_buffer

* ==================================================================
* Unit cell, one 50 uA source steered to the I or the Q pair
* ==================================================================
.subckt pi_cell sel ip in qp qn nbias outp outn vdd vss

* select inverter
XMsp  selb sel vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMsn  selb sel vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* unit source, mirror of the 50 uA reference
XMc   src nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* steering switches, static between code changes
XMsi  srci sel  src vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMsq  srcq selb src vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* I and Q pairs, gm/ID 12 at 25 uA each, linear over the buffer swing
XMip  outn ip srci vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XMin  outp in srci vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XMqp  outn qp srcq vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XMqn  outp qn srcq vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
.ends pi_cell

* ==================================================================
* Interpolator
* ==================================================================
.subckt pi clkip clkin clkqp clkqn sel15 sel14 sel13 sel12 sel11 sel10 sel9 sel8
+ sel7 sel6 sel5 sel4 sel3 sel2 sel1 sel0 si sq half nbias outp outn vdd vss

* quadrature buffers
Xbufi clkip clkin si half nbias bip bin vdd vss pi_buffer
Xbufq clkqp clkqn sq half nbias bqp bqn vdd vss pi_buffer

* unit cells
Xc0   sel0  bip bin bqp bqn nbias outp outn vdd vss pi_cell
Xc1   sel1  bip bin bqp bqn nbias outp outn vdd vss pi_cell
Xc2   sel2  bip bin bqp bqn nbias outp outn vdd vss pi_cell
Xc3   sel3  bip bin bqp bqn nbias outp outn vdd vss pi_cell
Xc4   sel4  bip bin bqp bqn nbias outp outn vdd vss pi_cell
Xc5   sel5  bip bin bqp bqn nbias outp outn vdd vss pi_cell
Xc6   sel6  bip bin bqp bqn nbias outp outn vdd vss pi_cell
Xc7   sel7  bip bin bqp bqn nbias outp outn vdd vss pi_cell
Xc8   sel8  bip bin bqp bqn nbias outp outn vdd vss pi_cell
Xc9   sel9  bip bin bqp bqn nbias outp outn vdd vss pi_cell
Xc10  sel10 bip bin bqp bqn nbias outp outn vdd vss pi_cell
Xc11  sel11 bip bin bqp bqn nbias outp outn vdd vss pi_cell
Xc12  sel12 bip bin bqp bqn nbias outp outn vdd vss pi_cell
Xc13  sel13 bip bin bqp bqn nbias outp outn vdd vss pi_cell
Xc14  sel14 bip bin bqp bqn nbias outp outn vdd vss pi_cell
Xc15  sel15 bip bin bqp bqn nbias outp outn vdd vss pi_cell

* output load, 750 ohm for 300 mV common-mode drop at 800 uA
XRop  vdd outp vss sky130_fd_pr__res_high_po_2p85 l=5.32
XRon  vdd outn vss sky130_fd_pr__res_high_po_2p85 l=5.32
.ends pi
