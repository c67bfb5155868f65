Slicer offset Monte Carlo runs that disagreed
=============================================

The data slicer's offset is sampled in two places. The slicer_offset row runs its deck once for
each of 20 fixed seeds, and the model bench's offset deck holds 10 instances in one run and
gives the BER estimate a sigma of \|mean\|/3 + s, which puts 3 sigma at the worst end of mean +-
3s as the row judges it. At tt the row gave s = 1.98 mV, while the model deck gave 4.13 mV for
the data slicer and 4.03 mV for the error slicer.

Both decks compute the same offset from a given mismatch draw. The row's first sample and the
model deck's first instance both drew with seed 1, and they gave -1.25 and -1.22 mV. The input
pair and latch nmos thresholds were read from a copy of slicer_data at a fixed bias with the
same seeds. Every offset of the row's 20 samples is then 1.03 times the input pair's threshold
difference plus 0.26 times the latch pair's, within 0.13 mV, and the same fit predicts the
model's 10 instances within 0.21 mV. The other devices add nothing measurable. Operating points
of single devices showed that the mismatch is held across alterparam and reset and across alter,
and that every instance draws on its own. They also showed that a later ``.param
MC_MM_SWITCH=1`` overrides the header's 0. In every instance the two searches differ by 1.6 to
1.9 mV of hysteresis, which is the same in both decks and cancels in the mean.

From the kit's Pelgrom terms, one input device (w = 36, l = 0.18) has a threshold sigma of 1.74
mV and one latch nmos (lvt, w = 10, l = 0.15) has 4.46 mV. The pairs therefore differ by 2.46
and 6.30 mV, and with the sensitivities above the offset sigma is 2.98 mV. Through the same
sensitivities, the thresholds drawn for 400 instances in one run, and for single instances at
seeds 1 to 200, 10001 to 10200 and 30001 to 30200, give 2.9 to 3.1 mV.

The row's deck is right, but its seeds 1 to 20 draw narrow pairs, with differences of 1.74 and
4.39 mV sigma. Predicted from their thresholds, the ten blocks of 20 consecutive seeds from 1 to
200 give 1.96 mV for seeds 1 to 20 and 2.2 to 3.8 mV for the other nine. For a sigma of 3.0 mV,
20 samples give an s this low in about 1.5 % of draws. The model deck drew with a seed it did
not choose. Its ``.option seed=1207`` followed the header's ``.option seed=1``, and ngspice
keeps the first seed it reads (it warns "Multiple 'option seed=val|random' found!"). The deck
therefore drew with seed 1, its first instance repeated the row's first sample, and those 10
draws gave s = 3.70 mV about a mean of 1.30 mV.

The offset deck now places its seed ahead of the header and prints the seed in force, and the
model bench refuses an offset log drawn with any other seed. Both offset decks clock the slicers
through 100 ohm with a linear ramp of the lane's 20-80 % edge, where they had a 50 ps (0-100 %)
edge. offset_deck takes the 20-80 % time as an argument, for the interpolator bench's figure at
the corner, and defaults to the tt figure of 97 ps, which the row's deck also has. Driving the
row's slicer through pi and clkbuf instead was measured at 13.7 CPU-s for one 4 ns search step
at the deck's 2 ps step, or about 80 CPU-min for the 20 samples, against about 2 CPU-min with
the ramp. Between a 50 ps and a 97 ps edge the model's offsets moved by 0.1 mV at most, and the
new edge moved the row's s from 1.98 to 1.97 mV.

The figures at tt before and after the change are listed below. Sigma is s for the row and
\|mean\|/3 + s for the model deck, with s and the mean in parentheses.

.. list-table::
   :header-rows: 1

   * - Run
     - Before
     - After
   * - slicer_offset row, data slicer, 20 samples
     - 1.98 (mean 0.29), mean +- 3s from -5.65 to 6.23
     - 1.97 (mean 0.26), mean +- 3s from -5.64 to 6.16
   * - Model offset deck, data slicer, 10 instances
     - 4.13 (s 3.70, mean 1.30), seed 1
     - 3.22 (s 2.99, mean 0.69), seed 1207
   * - Model offset deck, error slicer, 10 instances
     - 4.03 (s 3.71, mean -0.94), seed 1
     - 5.70 (s 4.85, mean 2.56), seed 1207

The sample sigma s of n samples has a relative standard error of 1/sqrt(2(n - 1)), which is 16 %
for the row's 20 samples and 24 % for the model's 10. At a sigma of 3.0 mV that is 0.5 and 0.7
mV, and 95 % of draws fall within 0.69 to 1.31 and 0.55 to 1.45 times sigma. The ratio of the
two variances was 3.49 before the change, outside the 95 % range of F(9, 19), where a ratio this
large has a two-sided probability of 0.02. After the change it is 2.30 (probability 0.12), so
the two figures agree within their sampling error. The row's figure still lies low in its range.
With ``--seed 1`` and ``--seed 2`` (seeds 10001 to 10020 and 20001 to 20020), the same deck gave
s = 3.16 and 2.42 mV and worst ends of 10.0 and -7.9 mV. The row's 6.2 mV therefore understates
what another draw of 20 can give against its 15 mV limit. The model deck with 40 instances at
seed 1207 gave s = 3.18 mV.

The row's figures came from ``signoff sim signoff/asabaudlink.toml slicer --corner tt`` on the
slicer cells without kickback neutralisers. The model deck's figures came from the deck that
offset_deck writes, run alone with signoff's tt header and start-up file.

With the neutralising dummies in the data slicer the same seeds draw other slicers, because the
dummies take draws ahead of the latch devices. The row then gave s = 2.05 mV and a worst end of
6.29 mV at tt, and the model bench at tt gave 2.63 mV for the data slicer and 5.93 mV for the
error slicer, 2.81 and 6.03 mV at slow and 2.61 and 7.06 mV at fast (``signoff sim
signoff/asabaudlink.toml model`` at each corner).
