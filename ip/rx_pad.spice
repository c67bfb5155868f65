* ------------------------------------------------------------------
* rx_pad.spice  receive pad with ESD diodes, one leg
* ------------------------------------------------------------------
.subckt rx_pad pad core vdd vss

* ------------------------------------------------------------------ ESD diodes
* The drain junctions of a gate-grounded NMOS and a gate-tied PMOS, held off, are the
* diodes to vss and vdd. The kit's diode models carry their series resistance per square
* metre while their capacitance is per square micrometre, so at 60 um2 the ohmic node sees
* about 1e11 S and ngspice solves a false leakage of 10 to 20 uA that pulls vcm down.
XESDN  pad   vss   vss   vss  sky130_fd_pr__nfet_01v8  w=130 l=0.5 nf=4  ad=18.85 as=28.28 pd=132.3 ps=196.7   $ 108 fF with XESDP at 1.25 V, tt
XESDP  pad   vdd   vdd   vdd  sky130_fd_pr__pfet_01v8  w=130 l=0.5 nf=4  ad=18.85 as=28.28 pd=132.3 ps=196.7   $ off, drain junction to the nwell

* ------------------------------------------------------------------ pad to core strap
RW     pad   core  sky130_fd_pr__res_generic_m3    w=4 l=20

* ------------------------------------------------------------------ pad metal and wire estimates
CPAD   pad   vss   51f
CWC    core  vss   20f
.ends rx_pad
