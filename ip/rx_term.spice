* ------------------------------------------------------------------
* rx_term.spice  100 ohm differential input termination
* ------------------------------------------------------------------
.subckt rx_term inp inn vcm vdd vss

* ------------------------------------------------------------------ 50 ohm legs
* four 5p73 strips in parallel per leg, the poly heads are about a third of each strip
XRP1   inp   vcm   vss sky130_fd_pr__res_high_po_5p73 l=2.2
XRP2   inp   vcm   vss sky130_fd_pr__res_high_po_5p73 l=2.2
XRP3   inp   vcm   vss sky130_fd_pr__res_high_po_5p73 l=2.2
XRP4   inp   vcm   vss sky130_fd_pr__res_high_po_5p73 l=2.2
XRN1   inn   vcm   vss sky130_fd_pr__res_high_po_5p73 l=2.2
XRN2   inn   vcm   vss sky130_fd_pr__res_high_po_5p73 l=2.2
XRN3   inn   vcm   vss sky130_fd_pr__res_high_po_5p73 l=2.2
XRN4   inn   vcm   vss sky130_fd_pr__res_high_po_5p73 l=2.2

* ------------------------------------------------------------------ centre tap decoupling
XCT    vcm   vss   sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* ------------------------------------------------------------------ wire estimates
CWP    inp   vss   10f
CWN    inn   vss   10f
.ends rx_term
