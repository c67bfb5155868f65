The clocked slicers' input delay, tried in the model
====================================================

**Failure.** With the drawn clock path, the model's even sample lay 0.047, 0.070 and 0.031 UI
after the lane's at tt, slow and fast (``sample_phase_error_ui`` of the lane bench), and its
eye at the lane's codes was 10.5 %, 15.6 % and 10.1 % taller than the lane's, so
``model_agreement`` (20 % at most) kept little margin, and a move of the interpolator code by
two steps at slow took it to 22 % (note on the trained codes moved by sub-picosecond changes of
the block runs).

**Suspected cause.** The model's front end is the CTLE's AC response from the pads to the slicer inputs,
run with the three slicers on its output and their clocks low, so their input pairs sit in
reset. In the lane the slicers are clocked, and each evaluation draws gate charge through the
shelf stage's output. Read on the kickback bench's PRBS7 runs of the last clean-clone CI (the
lane's own block runs at each corner, gDC 9 and gDC2 0), the slicer input's zero crossings came
later with the clocks running than with them held by a median of 35.0 ps at tt, 34.1 ps at
slow and 31.2 ps at fast (61 crossings each, 10 to 90 % of them within 23 to 42 ps). The held
runs matched the model's linear prediction of the same pattern within 2 ps (a least-squares
fit of the whole waveform over the delay), the clocked ones only with 31 to 34 ps of delay. The
kickback line of the model, fitted at the decision instants, took part of that delay as
compression and left the rest out.

**Attempt.** ``kickback.crossing_delay_s`` measured the delay of the clocked run's zero
crossings after the held run's, and ``pattern_figures`` fitted the kickback line after moving the
held input by it, so that the delay and the line together took the clocked input from the held
one. ``frontend.loaded_responses`` turned the phase of every code pair's response by the delay.
The half-speed model took the full-rate delay in seconds, as it takes the apertures, because no
500 MHz pattern run measures it.

**Check on the model alone.** With the CI run's lane parameters and codes held, and the delay
and line read again from the same pattern runs, the model's eye against the lane's:

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Figure
     - tt
     - slow
     - fast
   * - delay of the clocked input
     - 35.0 ps
     - 34.1 ps
     - 31.2 ps
   * - compression before, after
     - 0.063, 0.052
     - 0.034, 0.083
     - 0.054, 0.000
   * - model eye height before, with the delay (lane)
     - 331.9, 308.0 (300.5) mV
     - 395.6, 353.1 (342.2) mV
     - 263.0, 263.9 (239.0) mV
   * - model eye width before, with the delay (lane)
     - 0.859, 0.875 (0.859) UI
     - 0.812, 0.844 (0.828) UI
     - 0.797, 0.859 (0.812) UI
   * - margin error before, with the delay
     - 10.5 %, 2.5 %
     - 15.6 %, 3.2 %
     - 10.1 %, 10.4 %

At fast the delay accounts for all of the old compression, and the model's eye stays about
10 % taller than the lane's; the rest of that gap is not explained here. Trained again on the
corrected model, the logic found gDC 8, gDC2 6, DAC 41, interpolator 5 at tt (9, 2, 40, 3
before), 9, 2, 52, 63 at slow (9, 0, 53, 60) and 12, 0, 32, 45 at fast (11, 0, 31, 43): the
interpolator codes move by two to three steps, about the delay.

**Result on transistors.** The lane bench was run at each corner with the delay in its model
(``signoff sim signoff/asabaudlink.toml lane --corner C``, three copies of the project side by
side, 320 bits sent and 272 compared, the extracted pi and clkbuf). The codes came from the
lane's own block runs and training:

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Figure, with the delay (as before)
     - tt
     - slow
     - fast
   * - codes (gDC, gDC2, DAC, range, interpolator)
     - 9, 2, 40, 0, 6 (9, 2, 40, 0, 3)
     - 9, 0, 51, 0, 63 (9, 0, 53, 0, 60)
     - 12, 0, 33, 0, 45 (11, 0, 31, 0, 43)
   * - bit errors of 272
     - 0 (0)
     - 0 (0)
     - 0 (0)
   * - lane eye height, mV
     - 289.9 (300.4)
     - 318.8 (342.0)
     - 230.5 (238.9)
   * - lane eye width, UI
     - 0.781 (0.859)
     - 0.8125 (0.828)
     - 0.766 (0.8125)
   * - lane's even sample after its eye centre, UI
     - 0.148 (0.031)
     - 0.102 (0.047)
     - 0.172 (0.109)
   * - model's even sample less the lane's, UI
     - -0.031 (+0.047)
     - 0.000 (+0.070)
     - -0.039 (+0.031)
   * - model eye height, width
     - 340.9 mV, 0.8125 UI
     - 375.7 mV, 0.828 UI
     - 282.3 mV, 0.8125 UI
   * - ``model_agreement`` (at most 20 %)
     - 17.6 % (10.5 %)
     - 17.9 % (15.7 %)
     - 22.5 % (10.1 %)
   * - error bits high among even 1s (20 to 80 %)
     - 16.7 % (31.8 %)
     - 28.8 % (21.2 %)
     - 0 % (12.7 %)
   * - error bits at odds
     - 0 (0)
     - 0 (0)
     - 0 (0)

The figures in brackets are those of the clean-clone CI run on the commit before the attempt,
at its own codes. With the delay the model's even sample lies where the lane's does, but the
logic locked the interpolator two to three codes later, the lane then sampled 0.10 to 0.17 UI
after its eye centre, where its eye is lower and narrower, and the model's eye there stayed as
tall as before, so ``model_agreement`` failed at fast and lost margin elsewhere.

**Analysis.** The clocked input crosses zero later, but at the decision instants it is not a
delayed copy of the held input: the slicers' own clock edges distort it there, and the kickback
line already fits the values at those instants. The Mueller-Muller detector reads only those
values, so a model that delays the whole response moves the lock by the delay of the crossings,
which the lane's samples do not follow. The crossing delay is a property of the waveform
between decisions, and a model of it would have to act on the waveform's shape near the clock
edges rather than on its timing.

**Outcome.** The model takes no delay again, and its codes and figures are those of the run
before the attempt. The kickback bench still measures the delay of the clocked input's
crossings from the pattern runs that the model already has, and the model bench prints it as
``kickback_delay_ps``, for later work on ``model-sample-placement`` in the pending list.
