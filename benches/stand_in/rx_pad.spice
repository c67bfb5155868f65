* ------------------------------------------------------------------
* rx_pad.spice  behavioural stand-in of the pad
* ------------------------------------------------------------------
.subckt rx_pad pad core vdd vss
r1 pad core 1
c1 core vss 180f
.ends rx_pad
