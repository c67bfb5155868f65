* ------------------------------------------------------------------
* deser.spice  2:8 data and 1:4 error deserialiser
* ------------------------------------------------------------------

* ------------------------------------------------------------------ inverter
.subckt deser_inv a y vdd vss wn=0.42 wp=0.64
XMN y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
XMP y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
.ends deser_inv

* ------------------------------------------------------------------ flip-flop
* Static transmission-gate master-slave flip-flop on the rising edge of ck.
* ckn is the complement of ck and comes from the shared clock buffers, so the
* flip-flop holds no clock inverter. Keepers are clocked and never fight the
* pass gates, which lets every device stay at minimum size.
.subckt deser_dff d ck ckn q vdd vss wn=0.42 wp=0.64

* master, open while ck is low
XMTN  d   ckn m   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ minimum, 2 fF node
XMTP  d   ck  m   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ minimum, 2 fF node
XIM   m   mb      vdd vss deser_inv wn=0.42 wp=0.64                                           $ FO1 into the slave, 30 ps

* master keeper, on while ck is high
XMKP1 mkp mb  vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ minimum keeper
XMKP2 m   ckn mkp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ minimum keeper
XMKN2 m   ck  mkn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ minimum keeper
XMKN1 mkn mb  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ minimum keeper

* slave, open while ck is high
XSTN  mb  ck  s   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ minimum, 2 fF node
XSTP  mb  ckn s   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ minimum, 2 fF node
XIS   s   q       vdd vss deser_inv wn={wn} wp={wp}                                           $ sized by the instance

* slave keeper, on while ck is low
XSKP1 skp q   vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ minimum keeper
XSKP2 s   ck  skp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ minimum keeper
XSKN2 s   ckn skn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ minimum keeper
XSKN1 skn q   vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ minimum keeper

* wire estimate
Cq q vss 0.5f
.ends deser_dff

* ------------------------------------------------------------------ deserialiser
.subckt deser de do ee clk clkb
+ dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0
+ eout3 eout2 eout1 eout0 clk_div vdd vss

* ------------------------------------------------------------------ bit clocks
* ckt follows clk and ckc follows clkb. Flip-flops of the clk domain take
* (ckt, ckc) and those of the clkb domain (ckc, ckt). Their clock and its
* complement are then as close as clk and clkb themselves.
XCT1 clk   ckt1 vdd vss deser_inv wn=0.84 wp=1.26   $ FO4 into XCT2, 3 fF on clk
XCT2 ckt1  ckt  vdd vss deser_inv wn=3.36 wp=5.04   $ 16 flip-flops and wire, about 45 fF, FO5
XCC1 clkb  ckc1 vdd vss deser_inv wn=0.84 wp=1.26   $ as XCT1
XCC2 ckc1  ckc  vdd vss deser_inv wn=3.36 wp=5.04   $ as XCT2

* wire estimate
Cckt ckt vss 15f
Cckc ckc vss 15f

* ------------------------------------------------------------------ input retiming
* de and ee are taken in the middle of their bit, at the rising edge of clkb.
* do is taken at the rising edge of clk by the head of its chain.
XRE de ckc ckt re vdd vss deser_dff
XRX ee ckc ckt rx vdd vss deser_dff

* ------------------------------------------------------------------ shift chains
XSE0 re  ckt ckc se0 vdd vss deser_dff
XSE1 se0 ckt ckc se1 vdd vss deser_dff
XSE2 se1 ckt ckc se2 vdd vss deser_dff
XSE3 se2 ckt ckc se3 vdd vss deser_dff

XSO0 do  ckt ckc so0 vdd vss deser_dff
XSO1 so0 ckt ckc so1 vdd vss deser_dff
XSO2 so1 ckt ckc so2 vdd vss deser_dff
XSO3 so2 ckt ckc so3 vdd vss deser_dff

XSX0 rx  ckt ckc sx0 vdd vss deser_dff
XSX1 sx0 ckt ckc sx1 vdd vss deser_dff
XSX2 sx1 ckt ckc sx2 vdd vss deser_dff
XSX3 sx2 ckt ckc sx3 vdd vss deser_dff

* ------------------------------------------------------------------ divide by four
* Two-stage Johnson counter on clkb. All four states lie on its cycle, so it
* starts by itself and needs no reset.
XDA dan ckc ckt da vdd vss deser_dff wn=1.68 wp=2.52   $ drives XW1, FO4
XDB da  ckc ckt db vdd vss deser_dff
XDN db  dan     vdd vss deser_inv

* ------------------------------------------------------------------ word clock
* The word register takes the chains half a bit clock after they shift and
* launches every output on the falling edge of clk_div.
XW1 da  wck     vdd vss deser_inv wn=3.36 wp=5.04   $ 12 flip-flops, XW2, XW3 and wire, about 40 fF, FO4
XW2 wck wckn    vdd vss deser_inv wn=1.68 wp=2.52   $ 12 flip-flops and wire, about 32 fF, FO6
XW3 wck clk_div vdd vss deser_inv wn=1.68 wp=2.52   $ clock root of the logic and wire, about 20 fF

* wire estimate
Cwck  wck     vss 8f
Cwckn wckn    vss 8f
Cdiv  clk_div vss 5f

* ------------------------------------------------------------------ word register
* dout0 is the oldest even bit and dout7 the newest odd bit
XOD0 se3 wck wckn dout0 vdd vss deser_dff wn=0.65 wp=1.0   $ 5 fF input and wire, FO3
XOD1 so3 wck wckn dout1 vdd vss deser_dff wn=0.65 wp=1.0
XOD2 se2 wck wckn dout2 vdd vss deser_dff wn=0.65 wp=1.0
XOD3 so2 wck wckn dout3 vdd vss deser_dff wn=0.65 wp=1.0
XOD4 se1 wck wckn dout4 vdd vss deser_dff wn=0.65 wp=1.0
XOD5 so1 wck wckn dout5 vdd vss deser_dff wn=0.65 wp=1.0
XOD6 se0 wck wckn dout6 vdd vss deser_dff wn=0.65 wp=1.0
XOD7 so0 wck wckn dout7 vdd vss deser_dff wn=0.65 wp=1.0

XOE0 sx3 wck wckn eout0 vdd vss deser_dff wn=0.65 wp=1.0
XOE1 sx2 wck wckn eout1 vdd vss deser_dff wn=0.65 wp=1.0
XOE2 sx1 wck wckn eout2 vdd vss deser_dff wn=0.65 wp=1.0
XOE3 sx0 wck wckn eout3 vdd vss deser_dff wn=0.65 wp=1.0

* wire estimate
Cd0 dout0 vss 3f
Cd1 dout1 vss 3f
Cd2 dout2 vss 3f
Cd3 dout3 vss 3f
Cd4 dout4 vss 3f
Cd5 dout5 vss 3f
Cd6 dout6 vss 3f
Cd7 dout7 vss 3f
Ce0 eout0 vss 3f
Ce1 eout1 vss 3f
Ce2 eout2 vss 3f
Ce3 eout3 vss 3f
.ends deser
