Error bits that follow the input after the clock edge
=====================================================

The lane checks each error bit against the sign of the slicer input, sampled at the clock's
mid-crossing, less the error slicer's effective threshold from the threshold bench, wherever the
two differ by more than 5 mV. Clear samples still disagreed after the threshold and aperture decks
were given the lane's clock edge (see the note on the slicer decks' clock edge). The waveforms of
the schematic lanes below, 360 PRBS7 bits each, were read again for every checked error bit.

.. list-table::
   :header-rows: 1

   * - Run
     - Codes (gdc, gdc2, dac, pi)
     - Effective threshold
     - Error bits high
     - Highest input with the bit low
     - Clear bits at odds
   * - tt, decks at 140 ps 20-80 %
     - 9, 0, 45, 5
     - 201.8 mV (211.2 mV at 97 ps)
     - 0 of 149
     - 218.9 mV
     - 5 of 137 (1 of 143 at 211.2 mV)
   * - tt, decks at 97 ps
     - 12, 0, 44, 4
     - 204.4 mV
     - 0 of 150
     - 219.5 mV
     - 5 of 138
   * - slow, decks at 140 ps
     - 9, 0, 51, 62
     - 223.4 mV (228.2 mV at 97 ps)
     - 15 of 150
     - 272.6 mV
     - 21 of 140 (13 of 137 at 228.2 mV)
   * - tt, clean-clone CI, decks at the measured edge
     - 9, 0, 44, 4
     - 204.4 mV
     - 0 of 150
     - 230.6 mV
     - 14 of 146
   * - slow, clean-clone CI, decks at the measured edge
     - 9, 1, 50, 61
     - 220.6 mV
     - 22 of 150
     - 258.6 mV
     - 17 of 140

At tt the codes that the logic found on the model put the threshold above every sample that the
transistors gave, so the error bit was low throughout and only the top of the distribution is
checked. The samples above 200 mV are all isolated ones, followed by a zero: the equalised signal
peaks at a transition, and with the sample late in the eye it is falling at 2.3 to 2.5 mV a ps
through the decision, on top of the kickback.

At slow the bits split by the bit that follows the sample. Followed by a one, the highest input
with the bit low was 239 mV and the lowest with it high 243 mV, which brackets the ladder's own
243 mV. Followed by a zero, the split lay between 263 and 268 mV. The clean-clone CI lane at slow
split the same way: 229 and 239 mV followed by a one, 259 and 254 mV (overlapping) followed by a
zero. No single sampling instant
separates all the bits: the best, 20 ps after the mid-crossing, leaves 4 at odds. The error slicer
therefore weighs its inputs over a window that reaches past the clock edge, and a falling input
reads 20 to 25 mV lower than its value at the edge. The threshold bench holds its input still
through each decision, so it cannot show this.

Two changes were tried against it. Giving the threshold and aperture decks the lane's clock edge
moved the threshold at the lane's codes by 5 to 10 mV and cut the disagreements on the same
waveforms at tt from 5 to 1, but a fresh tt lane at its new codes again found 5, and the CI lane
at tt 14. Measuring the
error slicer's aperture at a 0.22 V threshold instead of at zero moved it from +4.9 to +8.1 ps at
slow and to -6.0 ps at tt; comparing the lane at that instant instead of at the mid-crossing gave
10 of 143 at tt and 11 of 145 at slow, worse, because the threshold bench reads its threshold at
the mid-crossing, so the lane compares there. The aperture at the threshold is kept for the
model's error phase.

The cause was then checked once with the threshold deck of the threshold bench at tt, code 44 in
range 0, the lane's 97 ps clock edge and the CI lane's netlist, in a one-off script that is not
part of the project: each input level was ramped through the clock edge, 60 ps either side, at
2.4 mV a ps at the peak stage's output, and the threshold was read at the mid-crossing as the
bench reads it. Held still, the input gave 212.7 mV; falling, 237.5 mV; rising, 186.8 mV. The
falling figure lies above the 230.6 mV that the CI lane's highest low error bit puts as the
bound, so the slope through the decision accounts for the bits at odds at tt. Correcting each
lane sample by the slope it had 20 to 40 ps before the edge, 10.6 ps times that slope, did not
help (12 of 145 at tt, 19 of 142 at slow): the top samples turn at the peak, so the slope
before the kick is not the slope through the decision, and the kick hides the latter.

The fix: a decision instant measured at the lane's code
-------------------------------------------------------

The threshold deck was run again at the CI lanes' codes with the input held, falling and
rising at 2.4 mV a ps through each clock edge, and the flip was read on the slicer input at
instants from 40 ps before to 40 ps after the mid-crossing. The held and moving inputs gave one
threshold only well after the mid-crossing: at tt (code 44) 194 mV about 20 ps after it, at slow
(code 50) about 195 mV 30 ps after it, and at fast (code 37) about 183 mV near the mid-crossing.
The slicer input read there already holds the kick of the clock edge, in the bench as in the lane,
so the kick needs no model of its own.

The lane bench now measures this instant at its own code, beside the transient
(``run_decision_instant`` in ``benches/threshold.py``): three runs of 48 levels each, held,
rising and falling, and the read instant at which one threshold leaves the fewest decisions at
odds, with the widest gap among those. Each error bit is compared with the slicer input at that
instant after its clock's mid-crossing, against the threshold there (``eout_mismatches``); the
comparison at the mid-crossing against the threshold table stays as information
(``eout_mismatches_at_edge``), and the row ``error_bit_agreement`` holds the first at zero.

Run once outside CI on the CI lanes' netlists and codes above, the measurement gave 15 ps and
194.6 mV at tt, 31 ps and 196.2 mV at slow, and 6 ps and 176.1 mV at fast, with 3 stray
decisions of 144 at fast (the held ramp toggles over about 15 mV there). Read against the CI
lanes' waveforms at those instants, no clear error bit was at odds: 0 of 148 at tt, 0 of 141 at
slow (22 of them high) and 0 of 150 at fast. At tt and fast every error bit was low, so there the
check bounds only the top of the samples.

In the clean-clone CI run that followed, at the same codes, the lane measured 15 ps and 193.9 mV
at tt, 29 ps and 197.5 mV at slow, and 1 ps and 177.6 mV at fast (2 stray decisions of 144), and
found no clear error bit at odds: 0 of 148, 0 of 137 and 0 of 150. At the mid-crossing against
the table, 14, 17 and 0 would have been.

The model is not changed by this: it still places the error slicer's sample by the aperture bench
(drive-referred, without the kick) and compares it with the threshold table read at the
mid-crossing.
