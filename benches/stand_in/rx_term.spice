* ------------------------------------------------------------------
* rx_term.spice  behavioural stand-in of the termination
* ------------------------------------------------------------------
.subckt rx_term inp inn vcm vdd vss
r1 inp vcm 50
r2 inn vcm 50
c1 vcm vss 10p
.ends rx_term
