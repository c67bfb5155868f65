Well tap next to the centre-tap resistor
========================================

The inverter chain's well tap first started at x = -26.5 um, 0.12 um from the upper head of the
vertical 51 um centre-tap resistor, under the 0.525 um that Magic requires between a precision
resistor and N+ diffusion (rpm.3, nsd.5a). The tap now starts at x = -25.8 um.
