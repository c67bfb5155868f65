* ------------------------------------------------------------------
* rx_pad.spice  receive pad with ESD diodes, one leg
* ------------------------------------------------------------------
.subckt rx_pad pad core vdd vss

* ------------------------------------------------------------------ ESD diodes
XDUP   pad   vdd   sky130_fd_pr__diode_pd2nw_05v5  area=60 perim=40
XDDN   vss   pad   sky130_fd_pr__diode_pw2nd_05v5  area=60 perim=40

* ------------------------------------------------------------------ pad to core strap
RW     pad   core  sky130_fd_pr__res_generic_m3    w=4 l=20

* ------------------------------------------------------------------ pad metal and wire estimates
CPAD   pad   vss   51f
CWC    core  vss   20f
.ends rx_pad
