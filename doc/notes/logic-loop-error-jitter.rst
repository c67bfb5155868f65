Loop error with both jitter tones
=================================

With both tones added after training, the logic bench measured a peak-to-peak phase error of
0.485 UI at full rate and 0.970 UI at half speed over five periods of the 500 kHz tone, against
the 0.37 UIpp loop-error budget. Ki of 2^-6 to 2^-9 gave 0.47 to 0.56 UIpp at full rate. The
sample model gives the deserialiser a latency of 2 cycles at full rate and 1 at half speed, on
top of the logic's own 2.

The cause was isolated with a Python copy of the loop closed around the sample model (nominal
parameters, preset A, no training). With dLev held, the phase detector's response has a flat
middle about 0.1 UI wide, where early and late votes come equally often, between two steep
walls. A dLev that steps on every word moves that middle with it, so the loop drifts across it
and hunts from wall to wall. The 10 MHz tone (25 cycles at 250 MHz) falls close to the period of
that hunting and is amplified: it alone gave 0.32 to 0.35 UIpp. A larger Kp made the error
worse (1 code a vote gave 0.58 to 0.96 UIpp).

The fix is a tracking gear at full rate, used in the threshold search, the PRBS check and the
trained state. Kp is 1/4 code for an early vote and 1/2 code for a late one, Ki 2^-7 and 2^-6
code in the same ratio, and dLev moves one code after a net 8 words. The full-rate jitter case
now reads 0.322 UIpp, and five more noise seeds gave 0.32 to 0.36 UIpp. Every other case of the
bench still passes. A version that also registered the interpolator lines a cycle earlier and
used the gear only from the PRBS check read 0.334 UIpp, but in the training runs on the saved tt
parameters with both tones present from reset, preset B then chose gDC 3 and gDC2 0, whose 1e-12
eye is 0.49 UI wide, and its estimate was log10 BER -4.5. With the gear also in the threshold
search, the six runs chose pairs whose eyes are 0.63 to 0.69 UI wide.

At half speed the jitter case read 0.970 UIpp, a slip of one UI, with Kp of 1 code. The same case
run under five further noise and offset seeds of the sample model showed a second problem: training
at half speed with preset A failed its PRBS check in five of the six seeds. The errors fell where
the acquiring gear's hunting took the sample 0.17 to 0.23 UI late of the eye centre. On the sample
model with the phase held and dLev adapted, the phase detector at half speed (preset A, gDC 0 and
gDC2 5) reverses at about 0.29 UI late, so a late excursion of that size slips by one UI, while it
holds its sign to 0.45 UI early. A Python copy of the loop split the error of a loop with a
3/4-code step into its own hunting with no tones (0.19 to 0.25 UIpp), the 10 MHz tone alone (0.34
to 0.38 UIpp, since its period of 12.5 cycles lies close to the period of that hunting) and the 500
kHz tone alone (0.21 to 0.28 UIpp).

The fix is a tracking gear at half speed, used in the PRBS check and the trained state. Kp is 3/4
code either way, Ki is 3 x 2^-7 code for an early vote and 6 x 2^-7 for a late one, the frequency
is held at 3/8 code a cycle and dLev moves after a net 8 words. Every one of the six seeds now
trains, none slips, and the loop error reads 0.379 UIpp at the bench seed and 0.355 to 0.427 UIpp
at the other five, so the 0.37 UIpp budget is still not met. With an earlier version of the gear
(Ki 4 and 7 units) used from the threshold search on, the bench seed chose gDC 6 and gDC2 0 and
failed its PRBS check. The half-speed case no longer checks for a step of 1 code but for the
proportional path's measured slew, 1.79e6 UI/s against the 1.6e6 UI/s that 1 UIpp at 500 kHz needs.

The variants below were run in the RTL on the same six seeds, each a single change to the gear
above. None met the budget in every seed.

.. list-table::
   :header-rows: 1

   * - Change
     - Result over six seeds
   * - Ki 4 and 8 units
     - 0.363 to 0.489 UIpp
   * - Ki 2 and 4 units
     - one seed slipped, the others 0.369 to 0.499 UIpp
   * - Ki 2 and 6 units
     - 0.380 to 0.488 UIpp
   * - Ki 6 and 8 units
     - three trainings failed the PRBS check
   * - Kp of 1 code for a late vote and Ki 4 and 8 units
     - three trainings failed the PRBS check
   * - dLev after a net 4 words
     - 0.334 to 0.488 UIpp
   * - dLev after a net 16 words
     - 0.371 to 0.453 UIpp
   * - frequency held at 1/4 code a cycle
     - 0.375 to 0.476 UIpp
   * - dLev on every word and Ki 4 and 8 units
     - one training failed, the others 0.364 to 0.517 UIpp
   * - interpolator lines decoded from the next code at half speed, 1 cycle of latency
     - 0.340 to 0.445 UIpp

The last variant was not kept and was not timed. A similar path from the vote to the lines missed 4
ns by 1.58 ns at ss_100C_1v60 (see the note on the quarter-code step in the phase recurrence), so
it would need a timing exception that holds only at half speed. The runs were the training and
tracking of ``benches/train.py`` with the settings of the half-speed jitter case, nominal
parameters and ``Stimulus(seed=1)`` to ``Stimulus(seed=6)``.
