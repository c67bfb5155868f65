* ------------------------------------------------------------------
* dac_ladder.spice  threshold ladder DAC for the error slicer
* ------------------------------------------------------------------
* Written by char/slicer/dac_ladder_gen.py.
.subckt dac_ladder code5 code4 code3 code2 code1 code0 range nbias vthp vthn vdd vss

* ------------------------------------------------------------------ code buffers
XIcode5N   code5b  code5   vss     vss   sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XIcode5P   code5b  code5   vdd     vdd   sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIcode4N   code4b  code4   vss     vss   sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XIcode4P   code4b  code4   vdd     vdd   sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIcode3N   code3b  code3   vss     vss   sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XIcode3P   code3b  code3   vdd     vdd   sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIcode2N   code2b  code2   vss     vss   sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XIcode2P   code2b  code2   vdd     vdd   sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIcode1N   code1b  code1   vss     vss   sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XIcode1P   code1b  code1   vdd     vdd   sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIcode0N   code0b  code0   vss     vss   sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XIcode0P   code0b  code0   vdd     vdd   sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIrangeN   rangeb  range   vss     vss   sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XIrangeP   rangeb  range   vdd     vdd   sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBcode5N   code5t  code5b  vss     vss   sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBcode5P   code5t  code5b  vdd     vdd   sky130_fd_pr__pfet_01v8     w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBcode4N   code4t  code4b  vss     vss   sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBcode4P   code4t  code4b  vdd     vdd   sky130_fd_pr__pfet_01v8     w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBcode3N   code3t  code3b  vss     vss   sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBcode3P   code3t  code3b  vdd     vdd   sky130_fd_pr__pfet_01v8     w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBcode2N   code2t  code2b  vss     vss   sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBcode2P   code2t  code2b  vdd     vdd   sky130_fd_pr__pfet_01v8     w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBcode1N   code1t  code1b  vss     vss   sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBcode1P   code1t  code1b  vdd     vdd   sky130_fd_pr__pfet_01v8     w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBcode0N   code0t  code0b  vss     vss   sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBcode0P   code0t  code0b  vdd     vdd   sky130_fd_pr__pfet_01v8     w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ------------------------------------------------------------------ reference and ladder current
* 25 uA a side in range 0 and 50 uA in range 1, half-width copies of the 50 uA unit
XMR0       pref    nbias   vss     vss   sky130_fd_pr__nfet_01v8     w=2    l=1    ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPD       pref    pref    vdd     vdd   sky130_fd_pr__pfet_01v8_lvt w=8    l=1    ad=2.32 as=2.32 pd=16.6 ps=16.6
XMPS0      u63     pref    vdd     vdd   sky130_fd_pr__pfet_01v8_lvt w=8    l=1    ad=2.32 as=2.32 pd=16.6 ps=16.6
XMPS1      ps1     pref    vdd     vdd   sky130_fd_pr__pfet_01v8_lvt w=8    l=1    ad=2.32 as=2.32 pd=16.6 ps=16.6
XMPSS      u63     rangeb  ps1     vdd   sky130_fd_pr__pfet_01v8     w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS0       d63     nbias   vss     vss   sky130_fd_pr__nfet_01v8     w=2    l=1    ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS1       ns1     nbias   vss     vss   sky130_fd_pr__nfet_01v8     w=2.6  l=1    ad=0.754 as=0.754 pd=5.78 ps=5.78
XMSS       d63     range   ns1     vss   sky130_fd_pr__nfet_01v8     w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ------------------------------------------------------------------ centre tap divider
* The centre tap sits near a quarter of vdd, which puts vthp and vthn about 150 mV below
* the shelf output common mode. The error slicer's data pair is kicked down by about as
* much at the sampling instant, so both of its pairs then see one common mode and the
* threshold gain stays near 1.
XRD1       vdd     u0      vss sky130_fd_pr__res_high_po_0p35 l=68.0
XRD2       u0      vss     vss sky130_fd_pr__res_high_po_0p35 l=20.0

* ------------------------------------------------------------------ ladder
* 63 segments above the centre tap (u1..u63) and 63 below it (d1..d63)
XRL0       u63     u62     vss sky130_fd_pr__res_high_po_5p73 l=0.85
XRL1       u62     u61     vss sky130_fd_pr__res_high_po_5p73 l=0.85
XRL2       u61     u60     vss sky130_fd_pr__res_high_po_5p73 l=0.85
XRL3       u60     u59     vss sky130_fd_pr__res_high_po_5p73 l=0.85
XRL4       u59     u58     vss sky130_fd_pr__res_high_po_5p73 l=0.85
XRL5       u58     u57     vss sky130_fd_pr__res_high_po_5p73 l=0.85
XRL6       u57     u56     vss sky130_fd_pr__res_high_po_5p73 l=0.85
XRL7       u56     u55     vss sky130_fd_pr__res_high_po_5p73 l=0.85
XRL8       u55     u54     vss sky130_fd_pr__res_high_po_5p73 l=0.85
XRL9       u54     u53     vss sky130_fd_pr__res_high_po_5p73 l=0.85
XRL10      u53     u52     vss sky130_fd_pr__res_high_po_5p73 l=0.85
XRL11      u52     u51     vss sky130_fd_pr__res_high_po_5p73 l=0.85
XRL12      u51     u50     vss sky130_fd_pr__res_high_po_5p73 l=0.85
XRL13      u50     u49     vss sky130_fd_pr__res_high_po_5p73 l=0.85
XRL14      u49     u48     vss sky130_fd_pr__res_high_po_5p73 l=0.85
XRL15      u48     u47     vss sky130_fd_pr__res_high_po_5p73 l=0.85
XRL16      u47     u46     vss sky130_fd_pr__res_high_po_5p73 l=0.85
XRL17      u46     u45     vss sky130_fd_pr__res_high_po_5p73 l=0.85
XRL18      u45     u44     vss sky130_fd_pr__res_high_po_5p73 l=0.85
XRL19      u44     u43     vss sky130_fd_pr__res_high_po_5p73 l=0.85
XRL20      u43     u42     vss sky130_fd_pr__res_high_po_5p73 l=0.85
XRL21      u42     u41     vss sky130_fd_pr__res_high_po_5p73 l=0.85
XRL22      u41     u40     vss sky130_fd_pr__res_high_po_5p73 l=0.85
XRL23      u40     u39     vss sky130_fd_pr__res_high_po_5p73 l=0.85
XRL24      u39     u38     vss sky130_fd_pr__res_high_po_5p73 l=0.85
XRL25      u38     u37     vss sky130_fd_pr__res_high_po_5p73 l=0.85
XRL26      u37     u36     vss sky130_fd_pr__res_high_po_5p73 l=0.85
XRL27      u36     u35     vss sky130_fd_pr__res_high_po_5p73 l=0.85
XRL28      u35     u34     vss sky130_fd_pr__res_high_po_5p73 l=0.85
XRL29      u34     u33     vss sky130_fd_pr__res_high_po_5p73 l=0.85
XRL30      u33     u32     vss sky130_fd_pr__res_high_po_5p73 l=0.85
XRL31      u32     u31     vss sky130_fd_pr__res_high_po_5p73 l=0.85
XRL32      u31     u30     vss sky130_fd_pr__res_high_po_5p73 l=0.85
XRL33      u30     u29     vss sky130_fd_pr__res_high_po_5p73 l=0.85
XRL34      u29     u28     vss sky130_fd_pr__res_high_po_5p73 l=0.85
XRL35      u28     u27     vss sky130_fd_pr__res_high_po_5p73 l=0.85
XRL36      u27     u26     vss sky130_fd_pr__res_high_po_5p73 l=0.85
XRL37      u26     u25     vss sky130_fd_pr__res_high_po_5p73 l=0.85
XRL38      u25     u24     vss sky130_fd_pr__res_high_po_5p73 l=0.85
XRL39      u24     u23     vss sky130_fd_pr__res_high_po_5p73 l=0.85
XRL40      u23     u22     vss sky130_fd_pr__res_high_po_5p73 l=0.85
XRL41      u22     u21     vss sky130_fd_pr__res_high_po_5p73 l=0.85
XRL42      u21     u20     vss sky130_fd_pr__res_high_po_5p73 l=0.85
XRL43      u20     u19     vss sky130_fd_pr__res_high_po_5p73 l=0.85
XRL44      u19     u18     vss sky130_fd_pr__res_high_po_5p73 l=0.85
XRL45      u18     u17     vss sky130_fd_pr__res_high_po_5p73 l=0.85
XRL46      u17     u16     vss sky130_fd_pr__res_high_po_5p73 l=0.85
XRL47      u16     u15     vss sky130_fd_pr__res_high_po_5p73 l=0.85
XRL48      u15     u14     vss sky130_fd_pr__res_high_po_5p73 l=0.85
XRL49      u14     u13     vss sky130_fd_pr__res_high_po_5p73 l=0.85
XRL50      u13     u12     vss sky130_fd_pr__res_high_po_5p73 l=0.85
XRL51      u12     u11     vss sky130_fd_pr__res_high_po_5p73 l=0.85
XRL52      u11     u10     vss sky130_fd_pr__res_high_po_5p73 l=0.85
XRL53      u10     u9      vss sky130_fd_pr__res_high_po_5p73 l=0.85
XRL54      u9      u8      vss sky130_fd_pr__res_high_po_5p73 l=0.85
XRL55      u8      u7      vss sky130_fd_pr__res_high_po_5p73 l=0.85
XRL56      u7      u6      vss sky130_fd_pr__res_high_po_5p73 l=0.85
XRL57      u6      u5      vss sky130_fd_pr__res_high_po_5p73 l=0.85
XRL58      u5      u4      vss sky130_fd_pr__res_high_po_5p73 l=0.85
XRL59      u4      u3      vss sky130_fd_pr__res_high_po_5p73 l=0.85
XRL60      u3      u2      vss sky130_fd_pr__res_high_po_5p73 l=0.85
XRL61      u2      u1      vss sky130_fd_pr__res_high_po_5p73 l=0.85
XRL62      u1      u0      vss sky130_fd_pr__res_high_po_5p73 l=0.85
XRL63      u0      d1      vss sky130_fd_pr__res_high_po_5p73 l=0.85
XRL64      d1      d2      vss sky130_fd_pr__res_high_po_5p73 l=0.85
XRL65      d2      d3      vss sky130_fd_pr__res_high_po_5p73 l=0.85
XRL66      d3      d4      vss sky130_fd_pr__res_high_po_5p73 l=0.85
XRL67      d4      d5      vss sky130_fd_pr__res_high_po_5p73 l=0.85
XRL68      d5      d6      vss sky130_fd_pr__res_high_po_5p73 l=0.85
XRL69      d6      d7      vss sky130_fd_pr__res_high_po_5p73 l=0.85
XRL70      d7      d8      vss sky130_fd_pr__res_high_po_5p73 l=0.85
XRL71      d8      d9      vss sky130_fd_pr__res_high_po_5p73 l=0.85
XRL72      d9      d10     vss sky130_fd_pr__res_high_po_5p73 l=0.85
XRL73      d10     d11     vss sky130_fd_pr__res_high_po_5p73 l=0.85
XRL74      d11     d12     vss sky130_fd_pr__res_high_po_5p73 l=0.85
XRL75      d12     d13     vss sky130_fd_pr__res_high_po_5p73 l=0.85
XRL76      d13     d14     vss sky130_fd_pr__res_high_po_5p73 l=0.85
XRL77      d14     d15     vss sky130_fd_pr__res_high_po_5p73 l=0.85
XRL78      d15     d16     vss sky130_fd_pr__res_high_po_5p73 l=0.85
XRL79      d16     d17     vss sky130_fd_pr__res_high_po_5p73 l=0.85
XRL80      d17     d18     vss sky130_fd_pr__res_high_po_5p73 l=0.85
XRL81      d18     d19     vss sky130_fd_pr__res_high_po_5p73 l=0.85
XRL82      d19     d20     vss sky130_fd_pr__res_high_po_5p73 l=0.85
XRL83      d20     d21     vss sky130_fd_pr__res_high_po_5p73 l=0.85
XRL84      d21     d22     vss sky130_fd_pr__res_high_po_5p73 l=0.85
XRL85      d22     d23     vss sky130_fd_pr__res_high_po_5p73 l=0.85
XRL86      d23     d24     vss sky130_fd_pr__res_high_po_5p73 l=0.85
XRL87      d24     d25     vss sky130_fd_pr__res_high_po_5p73 l=0.85
XRL88      d25     d26     vss sky130_fd_pr__res_high_po_5p73 l=0.85
XRL89      d26     d27     vss sky130_fd_pr__res_high_po_5p73 l=0.85
XRL90      d27     d28     vss sky130_fd_pr__res_high_po_5p73 l=0.85
XRL91      d28     d29     vss sky130_fd_pr__res_high_po_5p73 l=0.85
XRL92      d29     d30     vss sky130_fd_pr__res_high_po_5p73 l=0.85
XRL93      d30     d31     vss sky130_fd_pr__res_high_po_5p73 l=0.85
XRL94      d31     d32     vss sky130_fd_pr__res_high_po_5p73 l=0.85
XRL95      d32     d33     vss sky130_fd_pr__res_high_po_5p73 l=0.85
XRL96      d33     d34     vss sky130_fd_pr__res_high_po_5p73 l=0.85
XRL97      d34     d35     vss sky130_fd_pr__res_high_po_5p73 l=0.85
XRL98      d35     d36     vss sky130_fd_pr__res_high_po_5p73 l=0.85
XRL99      d36     d37     vss sky130_fd_pr__res_high_po_5p73 l=0.85
XRL100     d37     d38     vss sky130_fd_pr__res_high_po_5p73 l=0.85
XRL101     d38     d39     vss sky130_fd_pr__res_high_po_5p73 l=0.85
XRL102     d39     d40     vss sky130_fd_pr__res_high_po_5p73 l=0.85
XRL103     d40     d41     vss sky130_fd_pr__res_high_po_5p73 l=0.85
XRL104     d41     d42     vss sky130_fd_pr__res_high_po_5p73 l=0.85
XRL105     d42     d43     vss sky130_fd_pr__res_high_po_5p73 l=0.85
XRL106     d43     d44     vss sky130_fd_pr__res_high_po_5p73 l=0.85
XRL107     d44     d45     vss sky130_fd_pr__res_high_po_5p73 l=0.85
XRL108     d45     d46     vss sky130_fd_pr__res_high_po_5p73 l=0.85
XRL109     d46     d47     vss sky130_fd_pr__res_high_po_5p73 l=0.85
XRL110     d47     d48     vss sky130_fd_pr__res_high_po_5p73 l=0.85
XRL111     d48     d49     vss sky130_fd_pr__res_high_po_5p73 l=0.85
XRL112     d49     d50     vss sky130_fd_pr__res_high_po_5p73 l=0.85
XRL113     d50     d51     vss sky130_fd_pr__res_high_po_5p73 l=0.85
XRL114     d51     d52     vss sky130_fd_pr__res_high_po_5p73 l=0.85
XRL115     d52     d53     vss sky130_fd_pr__res_high_po_5p73 l=0.85
XRL116     d53     d54     vss sky130_fd_pr__res_high_po_5p73 l=0.85
XRL117     d54     d55     vss sky130_fd_pr__res_high_po_5p73 l=0.85
XRL118     d55     d56     vss sky130_fd_pr__res_high_po_5p73 l=0.85
XRL119     d56     d57     vss sky130_fd_pr__res_high_po_5p73 l=0.85
XRL120     d57     d58     vss sky130_fd_pr__res_high_po_5p73 l=0.85
XRL121     d58     d59     vss sky130_fd_pr__res_high_po_5p73 l=0.85
XRL122     d59     d60     vss sky130_fd_pr__res_high_po_5p73 l=0.85
XRL123     d60     d61     vss sky130_fd_pr__res_high_po_5p73 l=0.85
XRL124     d61     d62     vss sky130_fd_pr__res_high_po_5p73 l=0.85
XRL125     d62     d63     vss sky130_fd_pr__res_high_po_5p73 l=0.85
XCu0       u0      vss     sky130_fd_pr__cap_mim_m3_1 w=15 l=15

* ------------------------------------------------------------------ switch tree to tp
XSp0_0a    u0      code0b  tp1_0   vss   sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSp0_0b    u1      code0t  tp1_0   vss   sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSp0_1a    u2      code0b  tp1_1   vss   sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSp0_1b    u3      code0t  tp1_1   vss   sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSp0_2a    u4      code0b  tp1_2   vss   sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSp0_2b    u5      code0t  tp1_2   vss   sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSp0_3a    u6      code0b  tp1_3   vss   sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSp0_3b    u7      code0t  tp1_3   vss   sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSp0_4a    u8      code0b  tp1_4   vss   sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSp0_4b    u9      code0t  tp1_4   vss   sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSp0_5a    u10     code0b  tp1_5   vss   sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSp0_5b    u11     code0t  tp1_5   vss   sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSp0_6a    u12     code0b  tp1_6   vss   sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSp0_6b    u13     code0t  tp1_6   vss   sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSp0_7a    u14     code0b  tp1_7   vss   sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSp0_7b    u15     code0t  tp1_7   vss   sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSp0_8a    u16     code0b  tp1_8   vss   sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSp0_8b    u17     code0t  tp1_8   vss   sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSp0_9a    u18     code0b  tp1_9   vss   sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSp0_9b    u19     code0t  tp1_9   vss   sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSp0_10a   u20     code0b  tp1_10  vss   sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSp0_10b   u21     code0t  tp1_10  vss   sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSp0_11a   u22     code0b  tp1_11  vss   sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSp0_11b   u23     code0t  tp1_11  vss   sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSp0_12a   u24     code0b  tp1_12  vss   sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSp0_12b   u25     code0t  tp1_12  vss   sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSp0_13a   u26     code0b  tp1_13  vss   sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSp0_13b   u27     code0t  tp1_13  vss   sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSp0_14a   u28     code0b  tp1_14  vss   sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSp0_14b   u29     code0t  tp1_14  vss   sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSp0_15a   u30     code0b  tp1_15  vss   sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSp0_15b   u31     code0t  tp1_15  vss   sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSp0_16a   u32     code0b  tp1_16  vss   sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSp0_16b   u33     code0t  tp1_16  vss   sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSp0_17a   u34     code0b  tp1_17  vss   sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSp0_17b   u35     code0t  tp1_17  vss   sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSp0_18a   u36     code0b  tp1_18  vss   sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSp0_18b   u37     code0t  tp1_18  vss   sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSp0_19a   u38     code0b  tp1_19  vss   sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSp0_19b   u39     code0t  tp1_19  vss   sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSp0_20a   u40     code0b  tp1_20  vss   sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSp0_20b   u41     code0t  tp1_20  vss   sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSp0_21a   u42     code0b  tp1_21  vss   sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSp0_21b   u43     code0t  tp1_21  vss   sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSp0_22a   u44     code0b  tp1_22  vss   sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSp0_22b   u45     code0t  tp1_22  vss   sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSp0_23a   u46     code0b  tp1_23  vss   sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSp0_23b   u47     code0t  tp1_23  vss   sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSp0_24a   u48     code0b  tp1_24  vss   sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSp0_24b   u49     code0t  tp1_24  vss   sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSp0_25a   u50     code0b  tp1_25  vss   sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSp0_25b   u51     code0t  tp1_25  vss   sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSp0_26a   u52     code0b  tp1_26  vss   sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSp0_26b   u53     code0t  tp1_26  vss   sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSp0_27a   u54     code0b  tp1_27  vss   sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSp0_27b   u55     code0t  tp1_27  vss   sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSp0_28a   u56     code0b  tp1_28  vss   sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSp0_28b   u57     code0t  tp1_28  vss   sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSp0_29a   u58     code0b  tp1_29  vss   sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSp0_29b   u59     code0t  tp1_29  vss   sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSp0_30a   u60     code0b  tp1_30  vss   sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSp0_30b   u61     code0t  tp1_30  vss   sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSp0_31a   u62     code0b  tp1_31  vss   sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSp0_31b   u63     code0t  tp1_31  vss   sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSp1_0a    tp1_0   code1b  tp2_0   vss   sky130_fd_pr__nfet_01v8_lvt w=0.6  l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
XSp1_0b    tp1_1   code1t  tp2_0   vss   sky130_fd_pr__nfet_01v8_lvt w=0.6  l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
XSp1_1a    tp1_2   code1b  tp2_1   vss   sky130_fd_pr__nfet_01v8_lvt w=0.6  l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
XSp1_1b    tp1_3   code1t  tp2_1   vss   sky130_fd_pr__nfet_01v8_lvt w=0.6  l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
XSp1_2a    tp1_4   code1b  tp2_2   vss   sky130_fd_pr__nfet_01v8_lvt w=0.6  l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
XSp1_2b    tp1_5   code1t  tp2_2   vss   sky130_fd_pr__nfet_01v8_lvt w=0.6  l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
XSp1_3a    tp1_6   code1b  tp2_3   vss   sky130_fd_pr__nfet_01v8_lvt w=0.6  l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
XSp1_3b    tp1_7   code1t  tp2_3   vss   sky130_fd_pr__nfet_01v8_lvt w=0.6  l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
XSp1_4a    tp1_8   code1b  tp2_4   vss   sky130_fd_pr__nfet_01v8_lvt w=0.6  l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
XSp1_4b    tp1_9   code1t  tp2_4   vss   sky130_fd_pr__nfet_01v8_lvt w=0.6  l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
XSp1_5a    tp1_10  code1b  tp2_5   vss   sky130_fd_pr__nfet_01v8_lvt w=0.6  l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
XSp1_5b    tp1_11  code1t  tp2_5   vss   sky130_fd_pr__nfet_01v8_lvt w=0.6  l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
XSp1_6a    tp1_12  code1b  tp2_6   vss   sky130_fd_pr__nfet_01v8_lvt w=0.6  l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
XSp1_6b    tp1_13  code1t  tp2_6   vss   sky130_fd_pr__nfet_01v8_lvt w=0.6  l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
XSp1_7a    tp1_14  code1b  tp2_7   vss   sky130_fd_pr__nfet_01v8_lvt w=0.6  l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
XSp1_7b    tp1_15  code1t  tp2_7   vss   sky130_fd_pr__nfet_01v8_lvt w=0.6  l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
XSp1_8a    tp1_16  code1b  tp2_8   vss   sky130_fd_pr__nfet_01v8_lvt w=0.6  l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
XSp1_8b    tp1_17  code1t  tp2_8   vss   sky130_fd_pr__nfet_01v8_lvt w=0.6  l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
XSp1_9a    tp1_18  code1b  tp2_9   vss   sky130_fd_pr__nfet_01v8_lvt w=0.6  l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
XSp1_9b    tp1_19  code1t  tp2_9   vss   sky130_fd_pr__nfet_01v8_lvt w=0.6  l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
XSp1_10a   tp1_20  code1b  tp2_10  vss   sky130_fd_pr__nfet_01v8_lvt w=0.6  l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
XSp1_10b   tp1_21  code1t  tp2_10  vss   sky130_fd_pr__nfet_01v8_lvt w=0.6  l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
XSp1_11a   tp1_22  code1b  tp2_11  vss   sky130_fd_pr__nfet_01v8_lvt w=0.6  l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
XSp1_11b   tp1_23  code1t  tp2_11  vss   sky130_fd_pr__nfet_01v8_lvt w=0.6  l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
XSp1_12a   tp1_24  code1b  tp2_12  vss   sky130_fd_pr__nfet_01v8_lvt w=0.6  l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
XSp1_12b   tp1_25  code1t  tp2_12  vss   sky130_fd_pr__nfet_01v8_lvt w=0.6  l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
XSp1_13a   tp1_26  code1b  tp2_13  vss   sky130_fd_pr__nfet_01v8_lvt w=0.6  l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
XSp1_13b   tp1_27  code1t  tp2_13  vss   sky130_fd_pr__nfet_01v8_lvt w=0.6  l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
XSp1_14a   tp1_28  code1b  tp2_14  vss   sky130_fd_pr__nfet_01v8_lvt w=0.6  l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
XSp1_14b   tp1_29  code1t  tp2_14  vss   sky130_fd_pr__nfet_01v8_lvt w=0.6  l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
XSp1_15a   tp1_30  code1b  tp2_15  vss   sky130_fd_pr__nfet_01v8_lvt w=0.6  l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
XSp1_15b   tp1_31  code1t  tp2_15  vss   sky130_fd_pr__nfet_01v8_lvt w=0.6  l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
XSp2_0a    tp2_0   code2b  tp3_0   vss   sky130_fd_pr__nfet_01v8_lvt w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSp2_0b    tp2_1   code2t  tp3_0   vss   sky130_fd_pr__nfet_01v8_lvt w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSp2_1a    tp2_2   code2b  tp3_1   vss   sky130_fd_pr__nfet_01v8_lvt w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSp2_1b    tp2_3   code2t  tp3_1   vss   sky130_fd_pr__nfet_01v8_lvt w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSp2_2a    tp2_4   code2b  tp3_2   vss   sky130_fd_pr__nfet_01v8_lvt w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSp2_2b    tp2_5   code2t  tp3_2   vss   sky130_fd_pr__nfet_01v8_lvt w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSp2_3a    tp2_6   code2b  tp3_3   vss   sky130_fd_pr__nfet_01v8_lvt w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSp2_3b    tp2_7   code2t  tp3_3   vss   sky130_fd_pr__nfet_01v8_lvt w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSp2_4a    tp2_8   code2b  tp3_4   vss   sky130_fd_pr__nfet_01v8_lvt w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSp2_4b    tp2_9   code2t  tp3_4   vss   sky130_fd_pr__nfet_01v8_lvt w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSp2_5a    tp2_10  code2b  tp3_5   vss   sky130_fd_pr__nfet_01v8_lvt w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSp2_5b    tp2_11  code2t  tp3_5   vss   sky130_fd_pr__nfet_01v8_lvt w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSp2_6a    tp2_12  code2b  tp3_6   vss   sky130_fd_pr__nfet_01v8_lvt w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSp2_6b    tp2_13  code2t  tp3_6   vss   sky130_fd_pr__nfet_01v8_lvt w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSp2_7a    tp2_14  code2b  tp3_7   vss   sky130_fd_pr__nfet_01v8_lvt w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSp2_7b    tp2_15  code2t  tp3_7   vss   sky130_fd_pr__nfet_01v8_lvt w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSp3_0a    tp3_0   code3b  tp4_0   vss   sky130_fd_pr__nfet_01v8_lvt w=1.5  l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XSp3_0b    tp3_1   code3t  tp4_0   vss   sky130_fd_pr__nfet_01v8_lvt w=1.5  l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XSp3_1a    tp3_2   code3b  tp4_1   vss   sky130_fd_pr__nfet_01v8_lvt w=1.5  l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XSp3_1b    tp3_3   code3t  tp4_1   vss   sky130_fd_pr__nfet_01v8_lvt w=1.5  l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XSp3_2a    tp3_4   code3b  tp4_2   vss   sky130_fd_pr__nfet_01v8_lvt w=1.5  l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XSp3_2b    tp3_5   code3t  tp4_2   vss   sky130_fd_pr__nfet_01v8_lvt w=1.5  l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XSp3_3a    tp3_6   code3b  tp4_3   vss   sky130_fd_pr__nfet_01v8_lvt w=1.5  l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XSp3_3b    tp3_7   code3t  tp4_3   vss   sky130_fd_pr__nfet_01v8_lvt w=1.5  l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XSp4_0a    tp4_0   code4b  tp5_0   vss   sky130_fd_pr__nfet_01v8_lvt w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSp4_0b    tp4_1   code4t  tp5_0   vss   sky130_fd_pr__nfet_01v8_lvt w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSp4_1a    tp4_2   code4b  tp5_1   vss   sky130_fd_pr__nfet_01v8_lvt w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSp4_1b    tp4_3   code4t  tp5_1   vss   sky130_fd_pr__nfet_01v8_lvt w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSp5_0a    tp5_0   code5b  tp      vss   sky130_fd_pr__nfet_01v8_lvt w=3    l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XSp5_0b    tp5_1   code5t  tp      vss   sky130_fd_pr__nfet_01v8_lvt w=3    l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* ------------------------------------------------------------------ switch tree to tn
XSn0_0a    u0      code0b  tn1_0   vss   sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSn0_0b    d1      code0t  tn1_0   vss   sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSn0_1a    d2      code0b  tn1_1   vss   sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSn0_1b    d3      code0t  tn1_1   vss   sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSn0_2a    d4      code0b  tn1_2   vss   sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSn0_2b    d5      code0t  tn1_2   vss   sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSn0_3a    d6      code0b  tn1_3   vss   sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSn0_3b    d7      code0t  tn1_3   vss   sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSn0_4a    d8      code0b  tn1_4   vss   sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSn0_4b    d9      code0t  tn1_4   vss   sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSn0_5a    d10     code0b  tn1_5   vss   sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSn0_5b    d11     code0t  tn1_5   vss   sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSn0_6a    d12     code0b  tn1_6   vss   sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSn0_6b    d13     code0t  tn1_6   vss   sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSn0_7a    d14     code0b  tn1_7   vss   sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSn0_7b    d15     code0t  tn1_7   vss   sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSn0_8a    d16     code0b  tn1_8   vss   sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSn0_8b    d17     code0t  tn1_8   vss   sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSn0_9a    d18     code0b  tn1_9   vss   sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSn0_9b    d19     code0t  tn1_9   vss   sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSn0_10a   d20     code0b  tn1_10  vss   sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSn0_10b   d21     code0t  tn1_10  vss   sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSn0_11a   d22     code0b  tn1_11  vss   sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSn0_11b   d23     code0t  tn1_11  vss   sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSn0_12a   d24     code0b  tn1_12  vss   sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSn0_12b   d25     code0t  tn1_12  vss   sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSn0_13a   d26     code0b  tn1_13  vss   sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSn0_13b   d27     code0t  tn1_13  vss   sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSn0_14a   d28     code0b  tn1_14  vss   sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSn0_14b   d29     code0t  tn1_14  vss   sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSn0_15a   d30     code0b  tn1_15  vss   sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSn0_15b   d31     code0t  tn1_15  vss   sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSn0_16a   d32     code0b  tn1_16  vss   sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSn0_16b   d33     code0t  tn1_16  vss   sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSn0_17a   d34     code0b  tn1_17  vss   sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSn0_17b   d35     code0t  tn1_17  vss   sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSn0_18a   d36     code0b  tn1_18  vss   sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSn0_18b   d37     code0t  tn1_18  vss   sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSn0_19a   d38     code0b  tn1_19  vss   sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSn0_19b   d39     code0t  tn1_19  vss   sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSn0_20a   d40     code0b  tn1_20  vss   sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSn0_20b   d41     code0t  tn1_20  vss   sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSn0_21a   d42     code0b  tn1_21  vss   sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSn0_21b   d43     code0t  tn1_21  vss   sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSn0_22a   d44     code0b  tn1_22  vss   sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSn0_22b   d45     code0t  tn1_22  vss   sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSn0_23a   d46     code0b  tn1_23  vss   sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSn0_23b   d47     code0t  tn1_23  vss   sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSn0_24a   d48     code0b  tn1_24  vss   sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSn0_24b   d49     code0t  tn1_24  vss   sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSn0_25a   d50     code0b  tn1_25  vss   sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSn0_25b   d51     code0t  tn1_25  vss   sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSn0_26a   d52     code0b  tn1_26  vss   sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSn0_26b   d53     code0t  tn1_26  vss   sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSn0_27a   d54     code0b  tn1_27  vss   sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSn0_27b   d55     code0t  tn1_27  vss   sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSn0_28a   d56     code0b  tn1_28  vss   sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSn0_28b   d57     code0t  tn1_28  vss   sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSn0_29a   d58     code0b  tn1_29  vss   sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSn0_29b   d59     code0t  tn1_29  vss   sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSn0_30a   d60     code0b  tn1_30  vss   sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSn0_30b   d61     code0t  tn1_30  vss   sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSn0_31a   d62     code0b  tn1_31  vss   sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSn0_31b   d63     code0t  tn1_31  vss   sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSn1_0a    tn1_0   code1b  tn2_0   vss   sky130_fd_pr__nfet_01v8_lvt w=0.6  l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
XSn1_0b    tn1_1   code1t  tn2_0   vss   sky130_fd_pr__nfet_01v8_lvt w=0.6  l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
XSn1_1a    tn1_2   code1b  tn2_1   vss   sky130_fd_pr__nfet_01v8_lvt w=0.6  l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
XSn1_1b    tn1_3   code1t  tn2_1   vss   sky130_fd_pr__nfet_01v8_lvt w=0.6  l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
XSn1_2a    tn1_4   code1b  tn2_2   vss   sky130_fd_pr__nfet_01v8_lvt w=0.6  l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
XSn1_2b    tn1_5   code1t  tn2_2   vss   sky130_fd_pr__nfet_01v8_lvt w=0.6  l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
XSn1_3a    tn1_6   code1b  tn2_3   vss   sky130_fd_pr__nfet_01v8_lvt w=0.6  l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
XSn1_3b    tn1_7   code1t  tn2_3   vss   sky130_fd_pr__nfet_01v8_lvt w=0.6  l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
XSn1_4a    tn1_8   code1b  tn2_4   vss   sky130_fd_pr__nfet_01v8_lvt w=0.6  l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
XSn1_4b    tn1_9   code1t  tn2_4   vss   sky130_fd_pr__nfet_01v8_lvt w=0.6  l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
XSn1_5a    tn1_10  code1b  tn2_5   vss   sky130_fd_pr__nfet_01v8_lvt w=0.6  l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
XSn1_5b    tn1_11  code1t  tn2_5   vss   sky130_fd_pr__nfet_01v8_lvt w=0.6  l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
XSn1_6a    tn1_12  code1b  tn2_6   vss   sky130_fd_pr__nfet_01v8_lvt w=0.6  l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
XSn1_6b    tn1_13  code1t  tn2_6   vss   sky130_fd_pr__nfet_01v8_lvt w=0.6  l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
XSn1_7a    tn1_14  code1b  tn2_7   vss   sky130_fd_pr__nfet_01v8_lvt w=0.6  l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
XSn1_7b    tn1_15  code1t  tn2_7   vss   sky130_fd_pr__nfet_01v8_lvt w=0.6  l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
XSn1_8a    tn1_16  code1b  tn2_8   vss   sky130_fd_pr__nfet_01v8_lvt w=0.6  l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
XSn1_8b    tn1_17  code1t  tn2_8   vss   sky130_fd_pr__nfet_01v8_lvt w=0.6  l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
XSn1_9a    tn1_18  code1b  tn2_9   vss   sky130_fd_pr__nfet_01v8_lvt w=0.6  l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
XSn1_9b    tn1_19  code1t  tn2_9   vss   sky130_fd_pr__nfet_01v8_lvt w=0.6  l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
XSn1_10a   tn1_20  code1b  tn2_10  vss   sky130_fd_pr__nfet_01v8_lvt w=0.6  l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
XSn1_10b   tn1_21  code1t  tn2_10  vss   sky130_fd_pr__nfet_01v8_lvt w=0.6  l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
XSn1_11a   tn1_22  code1b  tn2_11  vss   sky130_fd_pr__nfet_01v8_lvt w=0.6  l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
XSn1_11b   tn1_23  code1t  tn2_11  vss   sky130_fd_pr__nfet_01v8_lvt w=0.6  l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
XSn1_12a   tn1_24  code1b  tn2_12  vss   sky130_fd_pr__nfet_01v8_lvt w=0.6  l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
XSn1_12b   tn1_25  code1t  tn2_12  vss   sky130_fd_pr__nfet_01v8_lvt w=0.6  l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
XSn1_13a   tn1_26  code1b  tn2_13  vss   sky130_fd_pr__nfet_01v8_lvt w=0.6  l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
XSn1_13b   tn1_27  code1t  tn2_13  vss   sky130_fd_pr__nfet_01v8_lvt w=0.6  l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
XSn1_14a   tn1_28  code1b  tn2_14  vss   sky130_fd_pr__nfet_01v8_lvt w=0.6  l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
XSn1_14b   tn1_29  code1t  tn2_14  vss   sky130_fd_pr__nfet_01v8_lvt w=0.6  l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
XSn1_15a   tn1_30  code1b  tn2_15  vss   sky130_fd_pr__nfet_01v8_lvt w=0.6  l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
XSn1_15b   tn1_31  code1t  tn2_15  vss   sky130_fd_pr__nfet_01v8_lvt w=0.6  l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
XSn2_0a    tn2_0   code2b  tn3_0   vss   sky130_fd_pr__nfet_01v8_lvt w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSn2_0b    tn2_1   code2t  tn3_0   vss   sky130_fd_pr__nfet_01v8_lvt w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSn2_1a    tn2_2   code2b  tn3_1   vss   sky130_fd_pr__nfet_01v8_lvt w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSn2_1b    tn2_3   code2t  tn3_1   vss   sky130_fd_pr__nfet_01v8_lvt w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSn2_2a    tn2_4   code2b  tn3_2   vss   sky130_fd_pr__nfet_01v8_lvt w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSn2_2b    tn2_5   code2t  tn3_2   vss   sky130_fd_pr__nfet_01v8_lvt w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSn2_3a    tn2_6   code2b  tn3_3   vss   sky130_fd_pr__nfet_01v8_lvt w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSn2_3b    tn2_7   code2t  tn3_3   vss   sky130_fd_pr__nfet_01v8_lvt w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSn2_4a    tn2_8   code2b  tn3_4   vss   sky130_fd_pr__nfet_01v8_lvt w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSn2_4b    tn2_9   code2t  tn3_4   vss   sky130_fd_pr__nfet_01v8_lvt w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSn2_5a    tn2_10  code2b  tn3_5   vss   sky130_fd_pr__nfet_01v8_lvt w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSn2_5b    tn2_11  code2t  tn3_5   vss   sky130_fd_pr__nfet_01v8_lvt w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSn2_6a    tn2_12  code2b  tn3_6   vss   sky130_fd_pr__nfet_01v8_lvt w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSn2_6b    tn2_13  code2t  tn3_6   vss   sky130_fd_pr__nfet_01v8_lvt w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSn2_7a    tn2_14  code2b  tn3_7   vss   sky130_fd_pr__nfet_01v8_lvt w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSn2_7b    tn2_15  code2t  tn3_7   vss   sky130_fd_pr__nfet_01v8_lvt w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSn3_0a    tn3_0   code3b  tn4_0   vss   sky130_fd_pr__nfet_01v8_lvt w=1.5  l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XSn3_0b    tn3_1   code3t  tn4_0   vss   sky130_fd_pr__nfet_01v8_lvt w=1.5  l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XSn3_1a    tn3_2   code3b  tn4_1   vss   sky130_fd_pr__nfet_01v8_lvt w=1.5  l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XSn3_1b    tn3_3   code3t  tn4_1   vss   sky130_fd_pr__nfet_01v8_lvt w=1.5  l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XSn3_2a    tn3_4   code3b  tn4_2   vss   sky130_fd_pr__nfet_01v8_lvt w=1.5  l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XSn3_2b    tn3_5   code3t  tn4_2   vss   sky130_fd_pr__nfet_01v8_lvt w=1.5  l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XSn3_3a    tn3_6   code3b  tn4_3   vss   sky130_fd_pr__nfet_01v8_lvt w=1.5  l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XSn3_3b    tn3_7   code3t  tn4_3   vss   sky130_fd_pr__nfet_01v8_lvt w=1.5  l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XSn4_0a    tn4_0   code4b  tn5_0   vss   sky130_fd_pr__nfet_01v8_lvt w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSn4_0b    tn4_1   code4t  tn5_0   vss   sky130_fd_pr__nfet_01v8_lvt w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSn4_1a    tn4_2   code4b  tn5_1   vss   sky130_fd_pr__nfet_01v8_lvt w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSn4_1b    tn4_3   code4t  tn5_1   vss   sky130_fd_pr__nfet_01v8_lvt w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSn5_0a    tn5_0   code5b  tn      vss   sky130_fd_pr__nfet_01v8_lvt w=3    l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XSn5_0b    tn5_1   code5t  tn      vss   sky130_fd_pr__nfet_01v8_lvt w=3    l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* ------------------------------------------------------------------ output followers
* Each pmos follower sits in its own n-well tied to its source, so its level shift
* has no body effect.
XMBp       vthp    pref    vdd     vdd   sky130_fd_pr__pfet_01v8_lvt w=24   l=1    ad=6.96 as=6.96 pd=48.6 ps=48.6
XMFp       vss     tp      vthp    vthp  sky130_fd_pr__pfet_01v8_lvt w=20   l=0.5  ad=5.8 as=5.8 pd=40.6 ps=40.6
XCOp       vthp    vss     sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XMBn       vthn    pref    vdd     vdd   sky130_fd_pr__pfet_01v8_lvt w=24   l=1    ad=6.96 as=6.96 pd=48.6 ps=48.6
XMFn       vss     tn      vthn    vthn  sky130_fd_pr__pfet_01v8_lvt w=20   l=0.5  ad=5.8 as=5.8 pd=40.6 ps=40.6
XCOn       vthn    vss     sky130_fd_pr__cap_mim_m3_1 w=8 l=8

* ------------------------------------------------------------------ wire estimates
CWP        vthp    vss     5f
CWN        vthn    vss     5f
.ends dac_ladder
