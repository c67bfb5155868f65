* rx_term differential resistance
* ------------------------------------------------------------------
* rx_term_dc.spice  differential resistance of the termination
* ------------------------------------------------------------------
.include ../../../build/char/header_tt.spice
.include ../../../ip/rx_term.spice

Vdd    vdd   0     {vdd}
Vss    vss   0     0
Vcm    cm    0     {0.69*vdd}
Rcm    cm    vcm   20k
Vp     inp   cm    0.05
Vn     inn   cm    -0.05
Xterm  inp inn vcm vdd vss rx_term

.control
set num_threads=1
op
let rdiff_ohm = 0.1/(-i(vp))
echo "rdiff_ohm = $&rdiff_ohm"
.endc
.end
