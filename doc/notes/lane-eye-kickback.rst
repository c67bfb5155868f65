Lane eye smaller than the model's, from kickback and termination
================================================================

At the codes found on the model, the transistor lane's eye at the slicer inputs was much smaller
than the model's deterministic eye, by 36 % at the fast corner. To separate the causes, the lane
was run a second time at fast with the three slicers held in reset (clock pins pulled low through
1 kohm) and three dummy slicers on clk and clkb, so that the clock buffer kept its load and
timing. The front end was also run alone with bench clocks at the trained phase and fitted to a
pulse response (``benches/pulse_fit.py``), clocked and in reset, and at fast once more at a tenth
of the swing.

The table below gives the eye height and width at the slicer clock edges. The lane runs carried
360 PRBS7 bits with preset B and the front-end runs 322, all at the codes that the model search
found at each corner. The model's eye is read at the lane's clock edges at fast and tt and at
the bench's at slow. These runs used the netlist from before the split slicer clocks, the new
error slicer and the new ladder.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Run
     - fast (gdc 8, gdc2 5, pi 12)
     - tt (gdc 6, gdc2 5, pi 7)
     - slow (gdc 6, gdc2 4, pi 2)
   * - Lane, slicers clocked
     - 212 mV, 0.81 UI
     - 323 mV, 0.81 UI
     - not run
   * - Lane, slicers in reset
     - 305 mV, 0.77 UI
     - not run
     - not run
   * - Front end fitted, slicers clocked
     - 226 mV, 0.81 UI
     - 300 mV, 0.83 UI
     - 360 mV, 0.84 UI
   * - Front end fitted, slicers in reset
     - 308 mV, 0.77 UI
     - 385 mV, 0.77 UI
     - 448 mV, 0.77 UI
   * - Model, AC pulse
     - 333 mV, 0.77 UI
     - 379 mV, 0.77 UI
     - 415 mV, 0.78 UI

Kickback accounts for most of the gap. Subtracting the reset lane's waveform from the clocked
one at fast, the slicer inputs move toward zero by 38 mV on average (67 mV at worst) at the 50 %
point of the clock edge and by 27 mV (46 mV) 20 ps later, while their common mode falls by 76 mV
and 144 mV. The kick starts before the 50 % point because the clock edge at the slicer pins is
slow (126 ps 20-80 % at fast, 146 ps at tt and 164 ps at slow), so the tails conduct well before
mid-supply. This is about four times the 10 mV kickback budget.

The CTLE does not compress. With the slicers in reset, the fitted pulse at fast peaked at
180.2 mV at full swing and at 180.8 mV scaled from a tenth of the swing, and the linear fit left
only 0.4 mV rms at full swing. The AC pulse peaks at 196.2 mV. The remaining 8 % is linear and
comes from the termination, which is 83.3 ohm at fast against the 100 ohm that the channel model
ends in. The pulse fitted at the pads peaked at 101.7 mV at fast against 111.5 mV in the channel
model, at 111.2 mV at tt, where the termination is 98.7 ohm, and at 120.5 mV at slow, where it is
116.6 ohm. The CTLE's AC response is taken from the pads onward, so the model misses this factor
of -9 % at fast and +8 % at slow. At tt the fitted pulse with the slicers in reset gives the AC
model's eye within 1 mV, so there the whole gap is kickback.

Two fixes follow. In the design, the kickback must come down about four times, for example with
neutralising capacitors from each input to the opposite drain of the input pair or with a faster
clock edge at the slicers. In the model, the pulse must include the termination and the kickback,
or be replaced by the pulse fitted to the clocked front end. That fit came within 6 % of the
lane's eye height at fast and 7 % at tt, and within 0.02 UI of its width, where the AC pulse was
57 % and 17 % high. The fit needs one set of cursors for each UI parity, because clk carries two
slicers and clkb one. A single set left 7.5 mV rms of residual at fast, and two sets leave 0.7 mV.
