Lane sampling phase against the model's
=======================================

The transistor lane samples 0.08 to 0.13 UI after the centre of its eye's crossings, which
looked like a phase error of the model. Taken apart at fast and tt, the interpolator table,
the front-end delay and the model's loop all agree with the transistors. What the model lacks is
the slicers' own sampling instant, which lies before the 50 % point of a slow clock edge.

The clock is placed where the model expects it. In the lane, clk rose 1.529 UI after the launch
of a bit at fast and 1.562 UI at tt, and the interpolator bench's table gives 1.523 UI and
1.557 UI for the same codes (3 ps or less). The front end's delay also matches. With the slicers in reset,
the lane's waveform and the model's at the same instants at fast have their crossing centres
0.197 UI and 0.192 UI before the sample, and their tallest eye 0.031 UI before it in both. The
crossing centre is a poor reference here, because the pulse has a long post-cursor tail, so the
Mueller-Muller lock point (h(-1) = h(+1)) lies well after it in the model as in the transistors.
With the slicers clocked, the kick moves the crossings and the figure drops to 0.133 UI at fast
and 0.125 UI at tt.

The slicer's effective sampling instant was measured with ``benches/aperture.py``. A 400 mV
differential ramp of 1 mV/ps, close to the slope at the lane's zero crossings (0.9 mV/ps at fast
and 1.1 mV/ps at tt), feeds the three slicers through the shelf's 560 ohm load, and the crossing
time at which the decision flips is found by bisection for rising and falling ramps. The clock
edge at the slicer pins has the 20-80 % time that the interpolator bench measures at clk. The
instant is given against the crossing that the pins would show without kickback, because that is
what the model's waveform is. The table below lists the results for the slicers from before the
error slicer and ladder were changed.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Corner
     - clk 20-80 % at the pins
     - slicer_data
     - slicer_err
   * - fast
     - 126 ps
     - -26.1 ps
     - -24.8 ps
   * - tt
     - 146 ps
     - -15.2 ps
     - -15.1 ps
   * - slow
     - 164 ps
     - -0.9 ps
     - -4.8 ps

Both slicers decide on the input as it stood before the 50 % point, by up to 26 ps at fast,
because their tails conduct from about a threshold voltage up the edge, and a low threshold with a
high supply reaches that point earliest. Rising and falling ramps agree within 0.4 ps, so offset
and hysteresis play no part. Note that the instant depends on the slope through the kickback, and
a ramp of 2 mV/ps gave -20.5 ps for slicer_data at fast.

With the changed error slicer and ladder at tt, the aperture was -14.6 ps for slicer_data and
-14.3 ps for slicer_err. The delay from the ramp source to the pins grew from 46 ps to 74 ps there,
which is the added input load of the changed error slicer on slp and sln.

The lock points below come from the cursors h(-1) and h(+1) of fitted pulses, given as the
offset from the even clock edge at the model's code where h(-1) = h(+1).

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Pulse
     - fast
     - tt
     - slow
   * - model, AC pulse
     - -9.8 ps
     - -9.8 ps
     - -11.7 ps
   * - lane with slicers in reset, fitted from the lane
     - -11.7 ps
     - not run
     - not run
   * - front end with slicers in reset, bench clocks
     - not run
     - -11.7 ps
     - -13.7 ps
   * - lane with slicers clocked, fitted at the pins
     - +7.8 ps
     - +15.6 ps
     - not run
   * - front end with slicers clocked, fitted at the pins
     - +3.9 ps
     - +13.7 ps
     - +21.5 ps

The transistors lock where the undisturbed waveform's lock point falls at the clock edge plus the
aperture. That puts clk at +14.4 ps from the model's code at fast, +3.5 ps at tt and -12.8 ps at
slow. The model's loop, with each slicer's aperture added to the interpolator table, locks at
+16.3 ps, +5.4 ps and -10.8 ps, within 2 ps of the transistors at every corner. Without the
aperture it locks at -9.8, -9.8 and -11.7 ps, up to 24 ps away. The model must therefore place
each slicer's sample at the interpolator bench's clock edge plus that slicer's aperture. The
kicked waveform read at the clock edge puts the lock 7 ps earlier at fast and 12 ps later at tt
than the aperture does, so it is no substitute for the slicer's own instant.

The lane's own votes did not confirm this. At fast they came out at 20 early and 19 late because
the error slicer returned 1 for every sample decided as 1, although the kicked main cursor at the
sampling phase is about 120 mV and vthp - vthn was 191 mV. With a constant error bit the votes
only count bit patterns. At tt the lane gave 8 early and 31 late votes, while the cursors fitted
from its own waveform (h(-1) = -1.1 mV, h(+1) = 9.8 mV) call for early votes, and 32 of 149 error
bits disagreed with the sampled input against the threshold. The votes can only serve as a check
once the error slicer's effective threshold is right.
