rx_pad false leakage from the kit's diode model
===============================================

With the kit's pd2nw and pw2nd diodes of 60 um2 in rx_pad, the CTLE input common mode sat at
0.82 V instead of 1.25 V, and ctle_peak ran starved at the slow corner. The diode model scales
its series resistance as if the area were given in square metres while its capacitance takes
square micrometres, so each diode's ohmic node saw about 1e11 S. ngspice then solved a current of
10 to 20 uA that is rounding error, quantised in powers of two, and that current pulled the
20 kohm vcm divider down. The ESD diodes are now the drain junctions of a gate-grounded NMOS and a
gate-tied PMOS (w = 130, l = 0.5), which give 108 fF at 1.25 V and leak about 10 pA at tt and
2 nA at the slow corner.
