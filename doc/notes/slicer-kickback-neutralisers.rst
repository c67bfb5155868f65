Slicer kickback and its neutralisers
====================================

The three slicers share the shelf's outputs, whose 558 ohm loads and about 200 fF of node
capacitance cannot absorb the charge that the input pairs pull through their gate-drain
capacitance when the drains fall. In the trained lane the slicer inputs moved toward zero by 47
to 66 mV at worst 20 ps after the clock's mid-crossing, and the model, which had no kickback,
came out 17 to 30 % taller than the lane.

Measurement
-----------

The kickback bench (``benches/kickback.py``) holds the front end, the ladder and the three
slicers as the lane wires them, at gdc 9 and gdc2 0, and drives them from the channel's 50 ohm
with an AC-coupled ramp that takes the slicer inputs across +-450 mV in 24 clock periods. The
slicers are clocked by the interpolator and clkbuf from the bench's quadrature clocks. A second
run holds the slicer clocks low. The disturbance is the difference of the two runs' slicer
inputs at each slicer's decision instant, taken as its effective sampling instant: the clock's
mid-crossing plus the aperture that the aperture bench measures at the run's own clock edge.
Decisions whose undisturbed input lies beyond +-300 mV, the ladder's range at full rate, are
not judged. The model takes the straight line through the disturbances as a compression toward
zero and an offset.

Attempts
--------

The runs below used the bench on copies of the netlist with the slicers changed, outside
signoff, with the kit header of each corner. Each gives the worst disturbance at the decision
instant and the worst over the 20 ps that follow it, in mV, at tt, slow and fast. The dummies are
nfet_01v8 devices with source and drain on the opposite drain of the pair, sized as a share of
the input device's width, in both slicers.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Slicers
     - At the decision instant
     - Worst over the next 20 ps
   * - No neutralisers (the trained lane's)
     - 8.5, 8.0, 4.2
     - 51.3, 38.6, 69.0
   * - Dummies of 0.4 of the width
     - 4.8, 5.7, 2.7
     - 19.7, 14.7, 28.3
   * - Dummies of 0.5 of the width
     - 6.5, 5.5, 3.7
     - 14.6, 10.4, 22.3
   * - Dummies of 0.61 of the width
     - 8.1, 10.1, 5.2
     - 10.5, 10.1, 17.4
   * - Dummies of 0.7 of the width
     - 9.2, 9.2, 6.4
     - 9.2, 9.2, 14.8
   * - Dummies of 0.8 of the width
     - 10.8, 11.2, 8.1
     - 10.8, 11.2, 11.7
   * - Dummies of 0.5 of the width at l = 0.27
     - 11.6, 12.4, 8.9
     - 11.7, 12.4, 17.4

At the decision instant the kick was already below 10 mV without neutralisers: the aperture
bench puts the data slicer's effective sampling instant 10 ps before the mid-crossing at tt and
20 ps before it at fast, where the tails have only just turned on. The large kick of the
trained lane comes later, as the drains fall through the input devices' triode region, and it
is what the lane's eye at the mid-crossing and the error slicer's late-weighted decisions saw.
The dummies cut that later part three to five times. Wider dummies cut it further but kick the
inputs apart earlier, through their two overlaps and an earlier inversion, so at slow the
disturbance at the decision instant grows again above 0.6. Longer dummies invert earlier still.
No single size reaches 10 mV over the whole 20 ps at every corner.

The error slicer
----------------

The error slicer's threshold pair must see the data pair's common mode at the decision instant
(row ``threshold_common_mode``, 30 mV), and its threshold gain must stay within 0.8 to 1.2. With
dummies of half the width on both of its pairs as well, the threshold bench gave a common-mode
difference of 34, 19 and 45 mV at tt, slow and fast and a gain down to 0.795 at slow: the
dummies kick the data inputs down early in the decision, while the threshold nets follow late.
Larger dummies on the threshold pair (11 and 15 um) took the difference to 62 and 64 mV, no
dummies on the threshold pair alone left the gain at 0.72 at slow, and larger coupling
capacitors to the threshold nets (4 and 4.5 um squares) with the capacitors to vss removed held
fast at 32 to 37 mV. Without dummies in the error slicer at all, the difference was 15, 24 and
17 mV, with the gain at 0.79 to 0.95, because the neutralised data slicers now compress the
inputs less than the threshold nets. A threshold pair of 16.5 um in place of 15 um puts the gain
at 0.88 to 1.10. These runs used the threshold bench on copies of the netlist outside signoff.

What the model takes
--------------------

The first lanes on the neutralised slicers, trained on a model that took the slow ramp's line
(a compression of -0.3 to -0.9 %), came out 13.6 % below the model's eye at tt and 23.4 % at
slow, and the dLev that the logic found lay above every sample of a 1 at tt (``signoff sim
signoff/asabaudlink.toml lane`` at each corner). The front end fitted to a clocked transient at
the tt lane's codes (``make frontend-fit``) gave 312 mV against the lane's 323 mV, so the gap
lies in the front end and not in the lane's measurement.

The kickback bench was then run once with PRBS7 from the module transmitter through the
channel, preset B, in place of the ramp, at the codes of the tt and slow lanes. The inner eye at
the decision instants fell from 273 to 210 mV at tt and from 400 to 331 mV at slow when the
slicers were clocked, and the worst disturbance was 38 to 45 mV. With data moving every UI the
clocked slicers load the shelf's output more heavily than in reset, where the AC runs hold them,
so the shelf's output pole falls and the ISI grows. A slow ramp has no such content. The straight
line through the PRBS7 disturbances gave a compression of 5 to 10 %.

The kickback bench therefore runs the pattern as well when the model bench calls it, and the
model takes the line through the pattern's disturbances. The row stays on the slow ramp, which
isolates the charge the slicers inject at their decision.

The lanes trained on that model (the same command at each corner) carried PRBS7 without error
and came within 4.1, 16.6 and 1.9 % of the model's eye at tt, slow and fast, against 13.6, 23.4
and 13.4 % with the ramp's line. The share of error bits high among the even samples of a 1 rose
from 0, 10.7 and 2.4 % to 7.8, 22.7 and 0 %, so the row ``error_bit_share`` (20 to 80 %) is met
at slow only. The dLev that the logic finds still lies near the top of the lane's samples of a
1, so the model's data level is high by more than its inner eye: the line through the pattern's
disturbances takes the whole range of inputs, while the samples of a 1 near dLev move further
toward zero than the line gives. The error slicer's thresholds come from the threshold bench,
which reads them against the input at the clock's mid-crossing with a held input, while the
model samples at the aperture. The levels of the lanes' samples were read again at three instants after
clk_e's mid-crossing. At tt the samples of a 1 had a median of 188 mV at the error slicer's
aperture (11 ps before the mid-crossing), where the model put 183 mV, and of 172 mV at the
lane's decision instant 16 ps after it, where the threshold table holds for a moving input. Their
spread is narrow (163 to 179 mV from the 20th to the 80th percentile at that instant), so a
level 5 % high already leaves most of them below dLev.

A third attempt therefore sampled the model's error slicer at its decision instant, measured by
the threshold deck at code 40 as the lane measures it (13 ps at tt, 28 ps at slow), and referred
the threshold table to the model's samples through the pattern's line at that instant
(compression 13.2 % against 7.9 % for the data slicers at tt, 9.6 % against 6.8 % at slow). The
logic trained on that model chose code 39 at tt and 51 at slow, one code below attempt two. Read
on the waveforms of the attempt-two lanes, whose data path does not depend on the DAC code, the
share would be 15.6 % at tt and 28.6 % at slow. The fast corner's model run passed its
wall-clock time-out on a loaded machine and gave no code. No lane was run on this model, and the
change was not kept, because it left tt below 20 % at the cost of three more threshold-deck runs
a corner. The row stays in the pending list with these three attempts. The same lanes left 2 of 135 clear error bits at
odds with the error slicer's decision instant at slow (row ``error_bit_agreement``, 0 before the
dummies), which also stays open.

Fix
---

The data slicers carry dummies of half each pair's width, the classic size: off, they give the
input device's two overlaps, and inverted they give half the channel, as the input device has in
triode. The error slicer, whose pairs are half as wide, carries none, and its threshold pair is
16.5 um. Signoff's kickback bench on the final slicers gives 6.7, 5.9 and 3.9 mV at tt, slow and
fast (row ``slicer_kickback``), with a compression of -0.9, -0.6 and -0.5 % and an offset of
-2.3, -2.9 and -1.7 mV on the ramp. The threshold bench gives a common-mode
difference of 15.2, 26.2 and 17.6 mV and a gain of 0.91 to 0.99, 0.88 to 0.93 and 1.01 to 1.10.
