Slicer decks clocked with a slower edge than the lane's
=======================================================

The lane at tt found 5 of 137 clear error bits at odds with the error slicer's effective
threshold. Its waveforms were read again around every clock edge: the slicer inputs hold their
level until the clock passes about 0.78 V, 10 ps before its mid-crossing, and then fall by
2.5 mV a ps as the three slicers kick them (47 mV in 30 ps for the samples near dLev). The
threshold is read at the clock's mid-crossing, so it holds only for a clock edge like the lane's.

The threshold and aperture decks drove the slicer clocks with a ramp of about 145 ps 20-80 %,
the clock buffer's edge before its drivers were split. The model bench was meant to take the
edge from the interpolator table, but the pi bench never measured it, and the model bench fell
back to the old figure without saying so. At the slicer pins the lane's clk_e and clk_o rise in
97 ps 20-80 % at tt.

The pi bench now measures the 20-80 % time of every slicer clock edge over the code sweep and
prints the median as ``clock_rise_ps`` (96.5 ps at tt). The model bench stops when the table
lacks it, and gives it to the threshold, aperture and front-end decks; the threshold bench's own
default is the tt figure. At tt the threshold of code 45 in range 0 moved from 201.8 to 211.2 mV.
Read against the same lane waveforms, 1 of 143 clear error bits then disagrees (an input of
218.9 mV with the error bit low).

What is left: with the codes frozen at what the logic found on the model, the error bit was low
at every one of the 149 checked samples at tt; the highest input with the bit low was 218.9 mV
at the clock's mid-crossing, so the lane's own decisions put the threshold above 219 mV while the
threshold bench gives 211.2 mV. The threshold bench steps its input about 7.6 mV a level near the
flip and takes the flip midway, and holds the input still, while in the lane the input near dLev
falls through the decision because the sample lies late in the eye. Neither was changed yet.
