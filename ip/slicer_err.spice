* ------------------------------------------------------------------
* slicer_err.spice  StrongARM error slicer with threshold pair
* ------------------------------------------------------------------
.subckt slicer_err inp inn vthp vthn clk q vdd vss

* ------------------------------------------------------------------ tail and input pairs
* The threshold pair shares the data pair's tail, so the decision is inp + vthn against
* inn + vthp. The gain of each pair follows its own common mode at the sampling instant,
* which the coupling capacitors below keep equal. The data pair is half the data slicer's
* width to halve its kickback. The pairs carry no neutralising dummies: dummies in the same
* proportion as the data slicer's moved the threshold pair's common mode 34 to 45 mV off the
* data pair's at tt and fast and its gain to 0.795 at slow. The neutralised data slicers
* compress inp and inn less than before, so the threshold pair is 16.5 um, which puts the
* threshold gain between 0.88 and 1.10 over the corners.
XMT    tail clk  vss  vss  sky130_fd_pr__nfet_01v8_lvt w=30   l=0.15 nf=6 ad=4.35  as=5.8   pd=31.74 ps=42.32
XM1    sp   inp  tail vss  sky130_fd_pr__nfet_01v8     w=18   l=0.18 nf=2 ad=2.61  as=5.22  pd=18.58 ps=37.16
XM2    sn   inn  tail vss  sky130_fd_pr__nfet_01v8     w=18   l=0.18 nf=2 ad=2.61  as=5.22  pd=18.58 ps=37.16
XM1T   sp   vthn tail vss  sky130_fd_pr__nfet_01v8     w=16.5 l=0.18 nf=2 ad=2.393 as=4.785 pd=17.08 ps=34.16
XM2T   sn   vthp tail vss  sky130_fd_pr__nfet_01v8     w=16.5 l=0.18 nf=2 ad=2.393 as=4.785 pd=17.08 ps=34.16

* ------------------------------------------------------------------ regenerative latch
* the latch nmos reaches the input at 0.26 of its own mismatch, so it is wider than speed needs
XM3    rp   rn   sp   vss  sky130_fd_pr__nfet_01v8_lvt w=10   l=0.15 nf=4 ad=1.45  as=2.175 pd=11.16 ps=16.74
XM4    rn   rp   sn   vss  sky130_fd_pr__nfet_01v8_lvt w=10   l=0.15 nf=4 ad=1.45  as=2.175 pd=11.16 ps=16.74
XM5    rp   rn   vdd  vdd  sky130_fd_pr__pfet_01v8     w=3    l=0.15 nf=2 ad=0.435 as=0.87  pd=3.58  ps=7.16
XM6    rn   rp   vdd  vdd  sky130_fd_pr__pfet_01v8     w=3    l=0.15 nf=2 ad=0.435 as=0.87  pd=3.58  ps=7.16

* ------------------------------------------------------------------ reset
* sp and sn are reset as well as rp and rn, because a partial reset leaves a memory of the last decision
XMR1   rp   clk  vdd  vdd  sky130_fd_pr__pfet_01v8     w=3    l=0.15      ad=0.87  as=0.87  pd=6.58  ps=6.58
XMR2   rn   clk  vdd  vdd  sky130_fd_pr__pfet_01v8     w=3    l=0.15      ad=0.87  as=0.87  pd=6.58  ps=6.58
XMR3   sp   clk  vdd  vdd  sky130_fd_pr__pfet_01v8     w=3    l=0.15      ad=0.87  as=0.87  pd=6.58  ps=6.58
XMR4   sn   clk  vdd  vdd  sky130_fd_pr__pfet_01v8     w=3    l=0.15      ad=0.87  as=0.87  pd=6.58  ps=6.58

* ------------------------------------------------------------------ NAND SR latch
* rp low sets q and rn low resets it. The decision nets drive the bottom of each stack, and the
* pull-up pmos has l=0.18 so that its higher threshold keeps it off while rp and rn dip together
* early in a decision. A load that follows the stored state would otherwise add hysteresis,
* and the narrower input pairs of this slicer magnify it.
XMSP1  q    rp   vdd  vdd  sky130_fd_pr__pfet_01v8     w=3    l=0.18      ad=0.87  as=0.87  pd=6.58  ps=6.58
XMSP2  q    qb   vdd  vdd  sky130_fd_pr__pfet_01v8     w=0.42 l=0.15      ad=0.122 as=0.122 pd=1.42  ps=1.42
XMSN1  q    qb   sq   vss  sky130_fd_pr__nfet_01v8_lvt w=2    l=0.15      ad=0.58  as=0.58  pd=4.58  ps=4.58
XMSN2  sq   rp   vss  vss  sky130_fd_pr__nfet_01v8_lvt w=2    l=0.15      ad=0.58  as=0.58  pd=4.58  ps=4.58
XMRP1  qb   rn   vdd  vdd  sky130_fd_pr__pfet_01v8     w=3    l=0.18      ad=0.87  as=0.87  pd=6.58  ps=6.58
XMRP2  qb   q    vdd  vdd  sky130_fd_pr__pfet_01v8     w=0.42 l=0.15      ad=0.122 as=0.122 pd=1.42  ps=1.42
XMRN1  qb   q    sqb  vss  sky130_fd_pr__nfet_01v8_lvt w=2    l=0.15      ad=0.58  as=0.58  pd=4.58  ps=4.58
XMRN2  sqb  rn   vss  vss  sky130_fd_pr__nfet_01v8_lvt w=2    l=0.15      ad=0.58  as=0.58  pd=4.58  ps=4.58

* ------------------------------------------------------------------ common-mode coupling
* Each threshold input is tied to both data inputs by equal capacitors, so the common-mode kick
* that all three slicers put on inp and inn reaches vthp and vthn at the sampling instant too.
* The differential signal cancels at each threshold input. The four capacitors of about 25 fF
* add about 50 fF to each slicer input net.
XCC1   inp  vthp sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
XCC2   inn  vthp sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
XCC3   inp  vthn sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
XCC4   inn  vthn sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5

* ------------------------------------------------------------------ wire estimates
CWSP   sp   vss  1f
CWSN   sn   vss  1f
CWRP   rp   vss  1f
CWRN   rn   vss  1f
CWCK   clk  vss  3f
CWQ    q    vss  2f
CWQB   qb   vss  2f
.ends slicer_err
