CTLE limited at about 1 V
=========================

The first whole CTLE had about 20 dB of gain at 1 GHz and 20.7 dB at DC at its flattest codes.
With about +-200 mV at the pins its output limited at about +-1 V, the model's linear response of
the CTLE no longer described the lane, and the model's data level of 924 mV lay beyond the
error-slicer DAC's 600 mV. Both stages were re-gained to about 8 dB at 1 GHz in total. Degeneration
strips on new tail nodes lower the peaking stage's gain, and the shelf's tails moved to its
sources so that its series resistor carries no bias current. The boost is 20.8 dB at tt and
19.4 dB at the slow corner. At the slow corner +-300 mV at the pads still compresses the gain by
1.6 dB, because the peaking stage's tail leaves saturation on the low side of the swing.
