* rx_pad small-signal capacitance at the input common mode
* ------------------------------------------------------------------
* rx_pad_ac.spice  pad capacitance of one leg at 1 GHz
* ------------------------------------------------------------------
.include ../../../build/char/header_tt.spice
.include ../../../ip/rx_pad.spice

Vdd    vdd   0     {vdd}
Vss    vss   0     0
Vbias  bias  0     {0.69*vdd}
Rbias  bias  pad   1meg
Vac    drive 0     dc 0 ac 1
Cdc    drive pad   1
Xpad   pad core vdd vss rx_pad

.control
set num_threads=1
ac lin 1 1e9 1e9
let cpad_ff = 1e15*imag(-i(vac))/(2*pi*1e9)
echo "cpad_ff = $&cpad_ff"
.endc
.end
