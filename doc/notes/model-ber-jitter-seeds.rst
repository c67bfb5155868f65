BER estimate with the estimate's own jitter and offsets on the samples
======================================================================

The model bench's ``ber`` row trains the logic on samples that carry noise and one fixed-seed
draw of the slicer offsets (0.3 to 0.8 sigma) but no random or dual-Dirac jitter, and estimates
from 2,500 tracked cycles. The row
``ber_jitter_seeds`` trains and tracks with what the estimate assumes: 0.01 UI RMS random and
0.02 UI dual-Dirac jitter on every sampling instant, both data slicers at +3 sigma of their
Monte Carlo and the error slicer at an offset drawn from its own sigma. Eight seeds with preset A
are trained at tt, then tracked for 125,000 cycles under both tones, and each is estimated over
its whole window with the loop's phase against the data (the drawn sample jitter taken out,
because the eye carries it). ``make ber-seeds CORNER=... PRESET=...`` runs the same at any
corner. Its first runs are below, as log10 BER of the worse data slicer and offset sign.

.. list-table::
   :header-rows: 1

   * - Run
     - Codes picked (gDC/gDC2)
     - Worst seed
     - Seeds at or below -12
   * - model bench, tt, preset A
     - 9/0 to 13/0, 9/6, 12/2
     - -6.10
     - 1 of 8
   * - make ber-seeds, slow, preset A
     - 9/0 to 14/0, 12/2
     - -12.23
     - 8 of 8
   * - make ber-seeds, fast, preset A
     - 12/0 to 15/0, 12/4
     - -7.33
     - 1 of 8
   * - make ber-seeds, tt, preset B
     - 9/6, 9/4, 10/0 to 12/0
     - -21.42
     - 8 of 8
   * - make ber-seeds, slow, preset B
     - 9/0 to 12/0, 9/2, 10/1
     - -36.89
     - 8 of 8
   * - make ber-seeds, fast, preset B
     - 9/6, 11/2, 12/0
     - -21.12
     - 8 of 8

Cause
-----

With preset A the Mueller-Muller zero, h(-1) = h(+1), lies 0.12 to 0.17 UI late of the centre
of the 1e-12 eye at the pairs that the training picks (gDC 9 to 15), because the preset leaves a
first precursor of about -40 mV at the pulse's peak. Without a loop error that eye ends 0.14 to
0.18 UI after the lock. The loop's error under both tones is 0.37 to 0.44 UIpp, made of the bang-bang
hunting (+-2 to 3 interpolator codes at 5 cycles of loop latency, 0.2 UIpp with no tone), the
10 MHz tone (+-0.07 UI in the mean, more than the tone's own +-0.05 UI) and the lag behind the
500 kHz tone (+-0.03 UI). Its late excursions reach 0.18 to 0.24 UI after the lock, with about 1 %
of the words beyond 0.14 UI, so the tail of a long window passes the eye. Training spreads over
gDC 9 to 15 because the threshold search reads the minimum of 128 samples per step while the
loop hunts, and pairs below gDC 12 leave the least late margin. Moved 0.05 UI earlier, the
tracking errors of eight shorter tt runs of the shipped logic all read -12 or below, and moved
0.08 UI earlier, -20 or below.

Attempts
--------

Each variant below was a change to a copy of ``rtl/``, trained and tracked on the parameters of
the model bench's tt run with eight seeds and 60,000 tracked cycles, some with the tones from
reset and some with the tones starting once trained. The shipped logic read -6.2 worst and -9.8
median the first way and -5.9 and -9.3 the second. The ranges below span each group's variants
and both ways.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Worst, median
     - Loop error
   * - Tracking gear: Ki late 3 units, Kp early 1/8 code, both, Kp halved, Kp late 1 code with
       Ki 2 or 3 units, Ki halved (KI_SHIFT 8), dLev held once checking
     - -4.6 to -8.6, -6.2 to -12.6
     - 0.37 to 0.54 UIpp
   * - Threshold search 3, 4 or 5 codes late of the loop's code, so that the CTLE search
       prefers late margin
     - -6.0 to -9.8, -6.9 to -12.1
     - 0.36 to 0.47 UIpp
   * - Error slicer at dLev + dLev/8 or dLev + dLev/4 once checking, with the early votes of the
       0-1-1 pattern masked (lock where h(+1) - h(-1) equals the offset), with the tracking gear,
       equal gears or doubled steps, and with the late threshold search
     - a failed training to -10.5, -5.1 to -23.1
     - 0.43 to 1.0 UIpp
   * - Error slicer at dLev - dLev/8, dLev + dLev/8 or dLev - dLev/4 once checking, both
       patterns voting
     - -3.6 to -6.9, -6.4 to -12.1
     - 0.40 to 0.71 UIpp

The gears move the lock by 0.02 UI at most, because the detector's vote turns from 0.69 early to
0.69 late within about 0.1 UI, so any weighting of the votes settles on that edge. The late
threshold search picks gDC 15 to 21, but the eye there narrows to 0.52 to 0.55 UI and the
detector's response flattens, so the loop error grows with the margin. A threshold above dLev
moves the lock 0.05 to 0.17 UI earlier and gives 7 of 8 seeds below -15, but only the 1-1-0
pattern then votes early, half of the votes are lost, and the loop error grows to 0.5 UIpp and
with dLev/4 slips a UI in some seeds, which the logic bench's 0.37 UIpp budget would not pass. A
threshold off dLev with both patterns voting opens a dead band around the zero, in which the loop
wanders. None was kept, and ``ber_jitter_seeds`` stays in ``signoff/pending`` with the shipped
logic's figure.
