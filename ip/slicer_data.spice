* ------------------------------------------------------------------
* slicer_data.spice  StrongARM data slicer with NAND SR latch
* ------------------------------------------------------------------
.subckt slicer_data inp inn clk q qb vdd vss

* ------------------------------------------------------------------ tail and input pair
* input pair sized for offset, sigma 1.7 mV a device from the kit's Pelgrom term at l=0.18
XMT    tail clk  vss  vss  sky130_fd_pr__nfet_01v8_lvt w=30   l=0.15 nf=6 ad=4.35  as=5.8   pd=31.74 ps=42.32
XM1    sp   inp  tail vss  sky130_fd_pr__nfet_01v8     w=36   l=0.18 nf=4 ad=5.22  as=7.83  pd=37.16 ps=55.74
XM2    sn   inn  tail vss  sky130_fd_pr__nfet_01v8     w=36   l=0.18 nf=4 ad=5.22  as=7.83  pd=37.16 ps=55.74

* ------------------------------------------------------------------ kickback neutralisers
* Each input also drives the opposite drain through a dummy of half the pair's width, source
* and drain joined. Off while the drains sit at vdd, it adds the input device's two overlaps,
* and once the drains fall it inverts to half the channel, as the input device does in triode,
* so a drain difference no longer kicks the inputs apart. Wider dummies cut the kick late in
* the decision further but kick the inputs apart earlier, at the sampling instant itself.
XMN1   sn   inp  sn   vss  sky130_fd_pr__nfet_01v8     w=18   l=0.18 nf=4 ad=2.61  as=3.915 pd=19.16 ps=28.74
XMN2   sp   inn  sp   vss  sky130_fd_pr__nfet_01v8     w=18   l=0.18 nf=4 ad=2.61  as=3.915 pd=19.16 ps=28.74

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
* rp low sets q and rn low resets it. The decision nets drive the bottom of each stack and the
* pull-up pmos is kept small, because a load that follows the stored state adds hysteresis.
XMSP1  q    rp   vdd  vdd  sky130_fd_pr__pfet_01v8     w=2.5  l=0.15      ad=0.725 as=0.725 pd=5.58  ps=5.58
XMSP2  q    qb   vdd  vdd  sky130_fd_pr__pfet_01v8     w=0.42 l=0.15      ad=0.122 as=0.122 pd=1.42  ps=1.42
XMSN1  q    qb   sq   vss  sky130_fd_pr__nfet_01v8_lvt w=2    l=0.15      ad=0.58  as=0.58  pd=4.58  ps=4.58
XMSN2  sq   rp   vss  vss  sky130_fd_pr__nfet_01v8_lvt w=2    l=0.15      ad=0.58  as=0.58  pd=4.58  ps=4.58
XMRP1  qb   rn   vdd  vdd  sky130_fd_pr__pfet_01v8     w=2.5  l=0.15      ad=0.725 as=0.725 pd=5.58  ps=5.58
XMRP2  qb   q    vdd  vdd  sky130_fd_pr__pfet_01v8     w=0.42 l=0.15      ad=0.122 as=0.122 pd=1.42  ps=1.42
XMRN1  qb   q    sqb  vss  sky130_fd_pr__nfet_01v8_lvt w=2    l=0.15      ad=0.58  as=0.58  pd=4.58  ps=4.58
XMRN2  sqb  rn   vss  vss  sky130_fd_pr__nfet_01v8_lvt w=2    l=0.15      ad=0.58  as=0.58  pd=4.58  ps=4.58

* ------------------------------------------------------------------ wire estimates
CWSP   sp   vss  1f
CWSN   sn   vss  1f
CWRP   rp   vss  1f
CWRN   rn   vss  1f
CWCK   clk  vss  3f
CWQ    q    vss  2f
CWQB   qb   vss  2f
.ends slicer_data
