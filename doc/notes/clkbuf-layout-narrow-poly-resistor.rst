Narrow poly resistors below the rpm width
=========================================

The shared res_high_po primitive draws rpm 0.2 um beyond the poly on every side, which gives a
0.75 um wide rpm for the 0.35 um resistors of clkbuf (Rcp, Rgp, Rhn, Rbp). The KLayout deck
requires 1.27 um (rpm.1a), and a probe cell with one such resistor failed on exactly that rule
while Magic passed it. The clkbuf drawing now draws these resistors through res_narrow, which
adds an rpm of 1.27 um across the whole resistor. Any resistor narrower than 0.87 um needs the
same treatment.
