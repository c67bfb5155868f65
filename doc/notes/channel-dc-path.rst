Channel pulled the receiver's common mode to ground
===================================================

The first transistor front end in the lane saw 14 mV of common mode at its inputs instead of
1.25 V, and the CTLE output sat at the supply. The matched attenuator that stands for the trace's
DC resistance put a shunt resistor of about 430 ohm from each pin to ground, while rx_bias sets
the common mode through about 20 kohm. A trace has no conductance to ground at DC, so the shunt arm
is now blocked by 1 uF, which leaves the fit unchanged above 1 MHz. A test checks that every pin of
the channel floats at DC.
