* ------------------------------------------------------------------
* rx_bias.spice  lane bias mirrors and input common mode
* ------------------------------------------------------------------
.subckt rx_bias iref pd nbias_ctle nbias_clk nbias_dac vcm vdd vss

* ------------------------------------------------------------------ reference diode
* two unit devices at 100 uA, so every gate net below is the unit device at 50 uA
XM0    iref  iref  vss   vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2
CWR    iref  vss   5f

* ------------------------------------------------------------------ clock and DAC bias
* The diode voltage is copied through RC filters, so neither net carries DC current
* and the pi and ladder mirrors cannot disturb each other through it.
XRCK   iref  nbias_clk  vss sky130_fd_pr__res_high_po_0p35 l=20.8
XCCK   nbias_clk  vss   sky130_fd_pr__cap_mim_m3_1 w=32 l=32
XRDA   iref  nbias_dac  vss sky130_fd_pr__res_high_po_0p35 l=20.8
XCDA   nbias_dac  vss   sky130_fd_pr__cap_mim_m3_1 w=32 l=32

* ------------------------------------------------------------------ CTLE bias with power-down
XPI    pdb   pd    vdd   vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNI    pdb   pd    vss   vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTN    iref  pdb   nbias_ctle vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTP    iref  pd    nbias_ctle vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPD    nbias_ctle  pd    vss   vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ------------------------------------------------------------------ input common mode
* 9 of 13 equal strips give 0.69 vdd at 18 uA. Equal strips hold the ratio over corners.
XV1    vdd   v1    vss sky130_fd_pr__res_high_po_0p35 l=7.3
XV2    v1    v2    vss sky130_fd_pr__res_high_po_0p35 l=7.3
XV3    v2    v3    vss sky130_fd_pr__res_high_po_0p35 l=7.3
XV4    v3    vcm   vss sky130_fd_pr__res_high_po_0p35 l=7.3
XV5    vcm   v5    vss sky130_fd_pr__res_high_po_0p35 l=7.3
XV6    v5    v6    vss sky130_fd_pr__res_high_po_0p35 l=7.3
XV7    v6    v7    vss sky130_fd_pr__res_high_po_0p35 l=7.3
XV8    v7    v8    vss sky130_fd_pr__res_high_po_0p35 l=7.3
XV9    v8    v9    vss sky130_fd_pr__res_high_po_0p35 l=7.3
XV10   v9    v10   vss sky130_fd_pr__res_high_po_0p35 l=7.3
XV11   v10   v11   vss sky130_fd_pr__res_high_po_0p35 l=7.3
XV12   v11   v12   vss sky130_fd_pr__res_high_po_0p35 l=7.3
XV13   v12   vss   vss sky130_fd_pr__res_high_po_0p35 l=7.3
XCV    vcm   vss   sky130_fd_pr__cap_mim_m3_1 w=45 l=45

* ------------------------------------------------------------------ wire estimates
CWCT   nbias_ctle vss 5f
CWCK   nbias_clk  vss 5f
CWDA   nbias_dac  vss 5f
CWVC   vcm   vss   5f
.ends rx_bias
