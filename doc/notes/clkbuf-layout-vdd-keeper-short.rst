Odd-phase clock shorted to vdd through the well ties
====================================================

The met2 that ties the chain's well tap to the drivers' was first placed at x = -6.5 um, over the
met2 that takes the left third keeper's gate (b3n) up to its crossing track at x = -6.3 um. LVS
then found b3n merged with vdd. The tie now runs at x = -8.5 um, between the lanes of the third
inverter and the third keeper.
