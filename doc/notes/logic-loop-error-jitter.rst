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

Half speed is not fixed and its jitter case still fails at 0.970 UIpp, a slip of one UI. In the
Python copy most loops with Kp of 1 code slipped in some of 4 to 6 noise seeds, mostly while the
500 kHz tone starts at its steepest. The best of them (Ki 2^-4 code, the frequency held at 1/2
code a cycle) did not slip in 6 seeds but reached 0.37 to 0.44 UIpp. Kp of 3/4 code gave 0.33 to
0.35 UIpp, but the half-speed case requires about one code step a vote. In the RTL with
the tracking gear at half speed (Kp 1 code, Ki 2^-5 code, the slow dLev) and the lines
registered a cycle earlier, 4 of 6 noise seeds gave 0.36 to 0.41 UIpp, one slipped and one failed
its PRBS check in training. With the lines registered as before, the half-speed case (preset B,
no tones) read a PRBS error, so the gear is kept off at half speed.
