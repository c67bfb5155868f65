* ------------------------------------------------------------------
* ctle_shelf.spice  low-frequency shelf stage of the CTLE
* ------------------------------------------------------------------
.subckt ctle_shelf inp inn outp outn gdc2_2 gdc2_1 gdc2_0 half pd nbias vdd vss

* ------------------------------------------------------- control inverters
* a code bit of 1 inserts its Rs segment, so each bypass switch takes the inverted bit
XMI2n  by2   gdc2_2 vss   vss sky130_fd_pr__nfet_01v8     w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
XMI2p  by2   gdc2_2 vdd   vdd sky130_fd_pr__pfet_01v8     w=1.3  l=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18
XMI1n  by1   gdc2_1 vss   vss sky130_fd_pr__nfet_01v8     w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
XMI1p  by1   gdc2_1 vdd   vdd sky130_fd_pr__pfet_01v8     w=1.3  l=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18
XMI0n  by0   gdc2_0 vss   vss sky130_fd_pr__nfet_01v8     w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
XMI0p  by0   gdc2_0 vdd   vdd sky130_fd_pr__pfet_01v8     w=1.3  l=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18
XMIPn  pdb   pd     vss   vss sky130_fd_pr__nfet_01v8     w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
XMIPp  pdb   pd     vdd   vdd sky130_fd_pr__pfet_01v8     w=1.3  l=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18

* ------------------------------------------------------------- local bias
* nbias sets one 100 uA leg, which is turned into a low-Vdsat local reference
* so that the tails stay saturated with the input common mode at 1.2 V
XMPass ngate pdb    nbias vss sky130_fd_pr__nfet_01v8     w=1  l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58
XMPdn1 ngate pd     vss   vss sky130_fd_pr__nfet_01v8     w=1  l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58
XMRef  pref  ngate  vss   vss sky130_fd_pr__nfet_01v8     w=4  l=1    ad=1.16 as=1.16 pd=8.58  ps=8.58  m=2  $ unit x2, 100 uA
XMPd   pref  pref   vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1    ad=2.9  as=2.9  pd=20.58 ps=20.58
XMPm   ntail pref   vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1    ad=2.9  as=2.9  pd=20.58 ps=20.58
XMNd   ntail ntail  vss   vss sky130_fd_pr__nfet_01v8     w=8  l=0.5  ad=2.32 as=2.32 pd=16.58 ps=16.58 m=2  $ gm/ID 12, 50 uA each
XMPdn2 ntail pd     vss   vss sky130_fd_pr__nfet_01v8     w=1  l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58

* ------------------------------------------------- input pair and tails
* The tails sit on the sources and R0 joins them to the shelf network, so R0
* carries no bias current and sets the stage gain near 0 dB without headroom.
* The drains go straight to the loads because a cascode at vdd would clip
* the output below its source at 300 mV of input swing.
XMinp  outn    inp    sp    vss sky130_fd_pr__nfet_01v8_lvt w=5  l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=8  $ gm/ID 12.7 at 0.75 mA
XMinn  outp    inn    sn    vss sky130_fd_pr__nfet_01v8_lvt w=5  l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=8
XR0p   sp    xp     vss sky130_fd_pr__res_high_po_5p73 l=6.84  $ 460 ohm, stage gm near 1.8 mS
XR0n   sn    xn     vss sky130_fd_pr__res_high_po_5p73 l=6.84

XMtp   sp    ntail  vss   vss sky130_fd_pr__nfet_01v8     w=8  l=0.5  ad=2.32 as=2.32 pd=16.58 ps=16.58 m=22 $ 1.07 mA at 0.56 V drain
XMtn   sn    ntail  vss   vss sky130_fd_pr__nfet_01v8     w=8  l=0.5  ad=2.32 as=2.32 pd=16.58 ps=16.58 m=22

* ---------------------------------------------------------- shelf network
* binary Rs bank of 364 ohm units, 0.5 dB a step for gm near 1.8 mS
XRs2   xp    r1     vss sky130_fd_pr__res_high_po_5p73 l=5.14
XRs1a  r1    r2     vss sky130_fd_pr__res_high_po_5p73 l=5.14
XRs1b  r1    r2     vss sky130_fd_pr__res_high_po_5p73 l=5.14
XRs0a  r2    xn     vss sky130_fd_pr__res_high_po_5p73 l=5.14
XRs0b  r2    xn     vss sky130_fd_pr__res_high_po_5p73 l=5.14
XRs0c  r2    xn     vss sky130_fd_pr__res_high_po_5p73 l=5.14
XRs0d  r2    xn     vss sky130_fd_pr__res_high_po_5p73 l=5.14
XMs2   xp    by2    r1    vss sky130_fd_pr__nfet_01v8_lvt w=5  l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=14 $ 13 ohm on
XMs1   r1    by1    r2    vss sky130_fd_pr__nfet_01v8_lvt w=5  l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=14
XMs0   r2    by0    xn    vss sky130_fd_pr__nfet_01v8_lvt w=5  l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=14

* Cs is sized once for fLF = 50 MHz at code 7 and doubled by half
XCs    xp    xn     sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=4                      $ 7.3 pF
XMh1   xp    half   hp    vss sky130_fd_pr__nfet_01v8     w=5  l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=3
XCh    hp    hn     sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=4
XMh2   hn    half   xn    vss sky130_fd_pr__nfet_01v8     w=5  l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=3

* ------------------------------------------------------------------ loads
* Each load is one 558 ohm resistor. The resistor m= multiplier is avoided
* because ngspice 45 applies it in AC but not at the operating point.
XRLp   vdd   outp   vss sky130_fd_pr__res_high_po_5p73 l=10.5
XRLn   vdd   outn   vss sky130_fd_pr__res_high_po_5p73 l=10.5

* half-rate output pole, 104 fF each side
XCop   outp  hop    sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XMop   hop   half   vss   vss sky130_fd_pr__nfet_01v8     w=4  l=0.15 ad=1.16 as=1.16 pd=8.58  ps=8.58
XCon   outn  hon    sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XMon   hon   half   vss   vss sky130_fd_pr__nfet_01v8     w=4  l=0.15 ad=1.16 as=1.16 pd=8.58  ps=8.58

* ---------------------------------------------------- common-mode control
* The output CM is held at 8/11 of vdd by current fed into the tail nodes.
* A plain resistor load would give 1.11 V at slow and 1.48 V at fast.
XRsp   outp  ocm    vss sky130_fd_pr__res_high_po_0p35 l=40     $ 38 kohm sense
XRsn   outn  ocm    vss sky130_fd_pr__res_high_po_0p35 l=40

XRd1   vdd   d1     vss sky130_fd_pr__res_high_po_0p35 l=10
XRd2   d1    d2     vss sky130_fd_pr__res_high_po_0p35 l=10
XRd3   d2    vref   vss sky130_fd_pr__res_high_po_0p35 l=10
XRd4   vref  d4     vss sky130_fd_pr__res_high_po_0p35 l=10
XRd5   d4    d5     vss sky130_fd_pr__res_high_po_0p35 l=10
XRd6   d5    d6     vss sky130_fd_pr__res_high_po_0p35 l=10
XRd7   d6    d7     vss sky130_fd_pr__res_high_po_0p35 l=10
XRd8   d7    d8     vss sky130_fd_pr__res_high_po_0p35 l=10
XRd9   d8    d9     vss sky130_fd_pr__res_high_po_0p35 l=10
XRd10  d9    d10    vss sky130_fd_pr__res_high_po_0p35 l=10
XRd11  d10   vss    vss sky130_fd_pr__res_high_po_0p35 l=10

XMoa   oa    ocm    ot    vss sky130_fd_pr__nfet_01v8     w=4  l=0.5  ad=1.16 as=1.16 pd=8.58  ps=8.58
XMob   vcmfb vref   ot    vss sky130_fd_pr__nfet_01v8     w=4  l=0.5  ad=1.16 as=1.16 pd=8.58  ps=8.58
XMla   oa    oa     vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=4  l=0.5  ad=1.16 as=1.16 pd=8.58  ps=8.58
XMlb   vcmfb oa     vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=4  l=0.5  ad=1.16 as=1.16 pd=8.58  ps=8.58
XMot   ot    ntail  vss   vss sky130_fd_pr__nfet_01v8     w=8  l=0.5  ad=2.32 as=2.32 pd=16.58 ps=16.58      $ 50 uA
XCc    vcmfb vdd    sky130_fd_pr__cap_mim_m3_1 w=20 l=20                            $ 0.8 pF, dominant pole of the CM loop

XMjp   sp    vcmfb  vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1    ad=2.9  as=2.9  pd=20.58 ps=20.58 m=6  $ gm/ID 4 for low noise
XMjn   sn    vcmfb  vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1    ad=2.9  as=2.9  pd=20.58 ps=20.58 m=6

* --------------------------------------------------------- wire estimates
Cwop   outp  vss    5f
Cwon   outn  vss    5f
Cwip   inp   vss    5f
Cwin   inn   vss    5f
Cwx    ntail vss    2f
.ends ctle_shelf
