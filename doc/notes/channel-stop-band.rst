Channel ladder stop band
========================

A lumped RLGC ladder of 16 segments of 72 mm gave 16.1 dB of loss at 1 GHz instead of 14.0 dB.
The lumped dielectric branches held about a quarter of the line capacitance, and that periodic
loading formed a stop band where one segment is half a wavelength long, near 1 GHz. The delay is
now taken out into one lossless T line and the remaining loss is fitted with constant-resistance
bridged-T sections, which stay matched at 50 ohm.
