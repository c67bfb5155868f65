* ------------------------------------------------------------------
* ctle_peak.spice  peaking stage of the CTLE
* ------------------------------------------------------------------
.subckt ctle_peak inp inn outp outn gdc4 gdc3 gdc2 gdc1 gdc0 half pd nbias vdd vss

* ------------------------------------------------ control inverters
XPI0   gdc0b gdc0  vdd   vdd sky130_fd_pr__pfet_01v8      w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNI0   gdc0b gdc0  vss   vss sky130_fd_pr__nfet_01v8      w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPI1   gdc1b gdc1  vdd   vdd sky130_fd_pr__pfet_01v8      w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNI1   gdc1b gdc1  vss   vss sky130_fd_pr__nfet_01v8      w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPI2   gdc2b gdc2  vdd   vdd sky130_fd_pr__pfet_01v8      w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNI2   gdc2b gdc2  vss   vss sky130_fd_pr__nfet_01v8      w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPI3   gdc3b gdc3  vdd   vdd sky130_fd_pr__pfet_01v8      w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNI3   gdc3b gdc3  vss   vss sky130_fd_pr__nfet_01v8      w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPI4   gdc4b gdc4  vdd   vdd sky130_fd_pr__pfet_01v8      w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNI4   gdc4b gdc4  vss   vss sky130_fd_pr__nfet_01v8      w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPIPD  pdb   pd    vdd   vdd sky130_fd_pr__pfet_01v8      w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNIPD  pdb   pd    vss   vss sky130_fd_pr__nfet_01v8      w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ------------------------------------------------------------ loads
XRLP   vdd   outp  vss sky130_fd_pr__res_high_po_5p73 l=8.06  $ 530 ohm, carries 0.75 of the side current
XRLN   vdd   outn  vss sky130_fd_pr__res_high_po_5p73 l=8.06
XMLP   outp  vcmfb vdd   vdd sky130_fd_pr__pfet_01v8      w=48 l=0.15 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9  $ 0.31 mA at tt, 0.11 to 0.46 mA over corners
XMLN   outn  vcmfb vdd   vdd sky130_fd_pr__pfet_01v8      w=48 l=0.15 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9

* ------------------------------------------ output common-mode loop
* The pmos loads take up the spread of the poly loads and of vdd, so the output
* common mode stays at 0.75 vdd over corners.
XRSP   outp  ocm   vss sky130_fd_pr__res_high_po_0p35 l=20.49  $ 20k sense pair, 3 % of the load
XRSN   outn  ocm   vss sky130_fd_pr__res_high_po_0p35 l=20.49
XRR0   vdd   vref  vss sky130_fd_pr__res_high_po_0p35 l=25.86  $ vref = 0.75 vdd from equal strips
XRR1   vref  vr2   vss sky130_fd_pr__res_high_po_0p35 l=25.86
XRR2   vr2   vr3   vss sky130_fd_pr__res_high_po_0p35 l=25.86
XRR3   vr3   vr4   vss sky130_fd_pr__res_high_po_0p35 l=25.86
XMRD   vr4   pdb   vss   vss sky130_fd_pr__nfet_01v8      w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMA    ca    ocm   ct    vss sky130_fd_pr__nfet_01v8      w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ error amplifier, 50 uA a side
XMB    vcmfb vref  ct    vss sky130_fd_pr__nfet_01v8      w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMC    ca    ca    vdd   vdd sky130_fd_pr__pfet_01v8_lvt  w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ lvt load keeps vcmfb headroom
XMD    vcmfb ca    vdd   vdd sky130_fd_pr__pfet_01v8_lvt  w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT3   ct    ngate vss   vss sky130_fd_pr__nfet_01v8      w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2  $ unit device x2, 100 uA
XCC    vcmfb vdd   sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2  $ 1 pF, dominant pole of the loop

* ------------------------------------------------------- input pair
XM1    outn  inp   tp    vss sky130_fd_pr__nfet_01v8_lvt  w=72 l=0.15 nf=12 ad=10.44 as=12.18 pd=75.48 ps=88.06  $ gm/ID 13, 1.2 mA, gm 17 mS at tt
XM2    outp  inn   tn    vss sky130_fd_pr__nfet_01v8_lvt  w=72 l=0.15 nf=12 ad=10.44 as=12.18 pd=75.48 ps=88.06

* ---------------------------------------- fixed degeneration
* The tails sit on tp and tn, so these strips carry no bias current. They set the
* high-frequency gain near 7 dB, and the resistor and capacitor banks are scaled
* by 1.8 to keep the boost and the zero. The pair keeps its width because a
* narrower one pushes the tails into triode at the slow corner and loses 1.5 dB
* of gdc range.
XRFpa  tp    sp    vss sky130_fd_pr__res_high_po_5p73 l=1.05  $ three strips, 44 ohm a side
XRFpb  tp    sp    vss sky130_fd_pr__res_high_po_5p73 l=1.05
XRFpc  tp    sp    vss sky130_fd_pr__res_high_po_5p73 l=1.05
XRFna  tn    sn    vss sky130_fd_pr__res_high_po_5p73 l=1.05
XRFnb  tn    sn    vss sky130_fd_pr__res_high_po_5p73 l=1.05
XRFnc  tn    sn    vss sky130_fd_pr__res_high_po_5p73 l=1.05

* ---------------------------------------- split tail and power-down
XMT1   tp    ngate vss   vss sky130_fd_pr__nfet_01v8      w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=24  $ unit device x24, 1.2 mA a side
XMT2   tn    ngate vss   vss sky130_fd_pr__nfet_01v8      w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=24
XMPA   ngate pdb   nbias vss sky130_fd_pr__nfet_01v8      w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ gate switch, no drop in the tail
XMPB   ngate pd    nbias vdd sky130_fd_pr__pfet_01v8      w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPD   ngate pd    vss   vss sky130_fd_pr__nfet_01v8      w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* --------------------------------------- degeneration resistor bank
* Each element is shorted while its bit is low. gdc4 opens the shorts across the rb
* resistors and the base resistor, so the lower bits take larger steps for codes 16
* to 31. A plain binary string cannot reach 15 dB in steps below 1 dB.
XRA3   sp    m3    vss sky130_fd_pr__res_high_po_5p73 l=4.07
XRB3   m3    r3    vss sky130_fd_pr__res_high_po_5p73 l=9.97
XSB3   m3    gdc4b r3    vss sky130_fd_pr__nfet_01v8_lvt  w=64 l=0.15 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9  $ open for codes 16 to 31
XS3    sp    gdc3b r3    vss sky130_fd_pr__nfet_01v8_lvt  w=64 l=0.15 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9  $ lvt at 1.3 V gate drive, about 15 ohm
XRA2a  r3    m2    vss sky130_fd_pr__res_high_po_5p73 l=3.98
XRA2b  r3    m2    vss sky130_fd_pr__res_high_po_5p73 l=3.98
XRB2   m2    r2    vss sky130_fd_pr__res_high_po_5p73 l=4.54
XSB2   m2    gdc4b r2    vss sky130_fd_pr__nfet_01v8_lvt  w=56 l=0.15 nf=8 ad=8.12 as=10.15 pd=58.32 ps=72.9
XS2    r3    gdc2b r2    vss sky130_fd_pr__nfet_01v8_lvt  w=64 l=0.15 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9
XRA1a  r2    m1    vss sky130_fd_pr__res_high_po_5p73 l=3.67
XRA1b  r2    m1    vss sky130_fd_pr__res_high_po_5p73 l=3.67
XRA1c  r2    m1    vss sky130_fd_pr__res_high_po_5p73 l=3.67
XRA1d  r2    m1    vss sky130_fd_pr__res_high_po_5p73 l=3.67
XRB1a  m1    r1    vss sky130_fd_pr__res_high_po_5p73 l=4.97
XRB1b  m1    r1    vss sky130_fd_pr__res_high_po_5p73 l=4.97
XSB1   m1    gdc4b r1    vss sky130_fd_pr__nfet_01v8_lvt  w=48 l=0.15 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9
XS1    r2    gdc1b r1    vss sky130_fd_pr__nfet_01v8_lvt  w=64 l=0.15 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9
XRA0a  r1    m0    vss sky130_fd_pr__res_high_po_5p73 l=3.31
XRA0b  r1    m0    vss sky130_fd_pr__res_high_po_5p73 l=3.31
XRA0c  r1    m0    vss sky130_fd_pr__res_high_po_5p73 l=3.31
XRA0d  r1    m0    vss sky130_fd_pr__res_high_po_5p73 l=3.31
XRA0e  r1    m0    vss sky130_fd_pr__res_high_po_5p73 l=3.31
XRA0f  r1    m0    vss sky130_fd_pr__res_high_po_5p73 l=3.31
XRA0g  r1    m0    vss sky130_fd_pr__res_high_po_5p73 l=3.31
XRA0h  r1    m0    vss sky130_fd_pr__res_high_po_5p73 l=3.31
XRB0a  m0    r0    vss sky130_fd_pr__res_high_po_5p73 l=3.94
XRB0b  m0    r0    vss sky130_fd_pr__res_high_po_5p73 l=3.94
XRB0c  m0    r0    vss sky130_fd_pr__res_high_po_5p73 l=3.94
XSB0   m0    gdc4b r0    vss sky130_fd_pr__nfet_01v8_lvt  w=48 l=0.15 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9
XS0    r1    gdc0b r0    vss sky130_fd_pr__nfet_01v8_lvt  w=64 l=0.15 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9
XRB    r0    sn    vss sky130_fd_pr__res_high_po_5p73 l=10.5  $ base step between codes 15 and 16
XSB    r0    gdc4b sn    vss sky130_fd_pr__nfet_01v8_lvt  w=64 l=0.15 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9

* -------------------------------------- degeneration capacitor bank
XC0p   sp    vss   sky130_fd_pr__cap_mim_m3_1 w=33.2 l=33.2  $ 2.2 pF a side, 1.1 pF across the pair
XC1p   sp    c1p   sky130_fd_pr__cap_mim_m3_1 w=16.5 l=16.5  $ 0.55 pF a side for codes 0 to 15
XSC1p  c1p   gdc4b vss   vss sky130_fd_pr__nfet_01v8      w=44 l=0.15 nf=4 ad=6.38 as=9.57 pd=45.16 ps=67.74
XC2p   sp    c2p   sky130_fd_pr__cap_mim_m3_1 w=33.2 l=33.2  $ half rate, doubles Cs
XSC2p  c2p   half  vss   vss sky130_fd_pr__nfet_01v8      w=80 l=0.15 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9  $ 9 ohm at full gate drive
XC3p   sp    c3p   sky130_fd_pr__cap_mim_m3_1 w=16.5 l=16.5
XSC3p  c3p   half  c4p   vss sky130_fd_pr__nfet_01v8      w=88 l=0.15 nf=4 ad=12.76 as=19.14 pd=89.16 ps=133.7
XSC4p  c4p   gdc4b vss   vss sky130_fd_pr__nfet_01v8      w=88 l=0.15 nf=4 ad=12.76 as=19.14 pd=89.16 ps=133.7
XC0n   sn    vss   sky130_fd_pr__cap_mim_m3_1 w=33.2 l=33.2
XC1n   sn    c1n   sky130_fd_pr__cap_mim_m3_1 w=16.5 l=16.5
XSC1n  c1n   gdc4b vss   vss sky130_fd_pr__nfet_01v8      w=44 l=0.15 nf=4 ad=6.38 as=9.57 pd=45.16 ps=67.74
XC2n   sn    c2n   sky130_fd_pr__cap_mim_m3_1 w=33.2 l=33.2
XSC2n  c2n   half  vss   vss sky130_fd_pr__nfet_01v8      w=80 l=0.15 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
XC3n   sn    c3n   sky130_fd_pr__cap_mim_m3_1 w=16.5 l=16.5
XSC3n  c3n   half  c4n   vss sky130_fd_pr__nfet_01v8      w=88 l=0.15 nf=4 ad=12.76 as=19.14 pd=89.16 ps=133.7
XSC4n  c4n   gdc4b vss   vss sky130_fd_pr__nfet_01v8      w=88 l=0.15 nf=4 ad=12.76 as=19.14 pd=89.16 ps=133.7

* ---------------------------------------- half-rate load capacitors
XCLp   outp  clp   sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9  $ 100 fF, halves the output pole
XSLp   clp   half  vss   vss sky130_fd_pr__nfet_01v8      w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XCLn   outn  cln   sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
XSLn   cln   half  vss   vss sky130_fd_pr__nfet_01v8      w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16

* --------------------------------------------------- wire estimates
CWOp   outp  vss 10f
CWSp   sp    vss 5f
CWTp   tp    vss 5f
CWIp   inp   vss 5f
CWOn   outn  vss 10f
CWSn   sn    vss 5f
CWTn   tn    vss 5f
CWIn   inn   vss 5f
CWG    ngate vss 2f
CWM    ocm   vss 2f
CWF    vcmfb vss 2f
.ends ctle_peak
