Half-speed BER estimate
=======================

The model bench estimates BER at 1 GBd as it does at 2 GBd. The CTLE's AC responses over every
code pair with half set, the receiver's input impedance in that mode, the interpolator's phase
table with 500 MHz clocks and the deserialiser's latency at half speed come from their own block
simulations at the corner. The slicers' offsets, noise, thresholds, apertures in seconds and the
kickback bench's compression keep their full-rate figures. The logic then trains on that model
with presets A and B under 1 UIpp at 500 kHz and 0.1 UIpp at 10 MHz, together and each alone,
and the statistical eye of each data slicer is read at the phase that the loop holds, with the
loop's own tracking error, 0.01 UI RMS random jitter and 0.02 UI dual-Dirac jitter.

The first run of the model bench at tt (``signoff sim signoff/asabaudlink.toml model --corner
tt``, with the slicers as they were before the error slicer's dummies were removed) gave the
figures below, log10 BER of the worse data slicer.

.. list-table::
   :header-rows: 1

   * - Preset
     - Both tones
     - 500 kHz alone
     - 10 MHz alone
   * - A
     - -2.97
     - -4.11
     - -7.03
   * - B
     - -6.03
     - -11.35
     - -31.02

At half speed the loop's tracking error over its 2,500 tracking cycles was 0.45 UIpp with preset
B and 0.48 UIpp with preset A under both tones, and 0.32 UIpp under the 10 MHz tone alone. At
full rate the same runs give 0.29 UIpp under both tones. Preset A under both tones also left 16
PRBS errors in the model's own tracking window. The statistical eye of preset B under both tones
is 249 mV high at its own centre, but that centre lies 0.19 UI before the phase that the loop
holds, so the eye is closed at 1e-12 there. The loop's mean phase error was 0.06 UI.

At slow and fast (``signoff sim signoff/asabaudlink.toml model --corner slow``, and ``fast``,
with the final slicers), the half-speed training itself failed its PRBS check under the 500 kHz
tone: preset A under both tones at slow, and both presets under both tones and preset A under
each tone alone at fast. In those runs the phase error spans the whole +-0.5 UI through the
tracking window, so the loop slips cycles. With the 10 MHz tone alone preset B tracks within
-0.15 to +0.20 UI at fast. A failed training leaves no phase to estimate at and counts as BER 1,
so the row's figure is 0 at slow and fast.

With the final slicers and the model taking the kickback line of the PRBS7 pattern (the
clean-clone ``signoff run``), the half-speed training failed its PRBS check under both tones with
both presets at tt, with preset B under both tones and under the 500 kHz tone at slow, and in four
of the six runs at fast. Of the runs that trained, preset A under both tones at slow reached
-2.3 and preset A with the 10 MHz tone alone at tt -3.7. The row's figure is therefore 0 at every
corner.

Cause
-----

Three things add up at half speed, each found on the runs of the clean-clone ``signoff run``
(bench model at tt, slow and fast), whose 18 half-speed trainings were run again from their saved
set-ups (``setup.pkl`` of each training folder) through ``benches/train.simulate``, with the BER
read by ``slicer_eyes`` of the model bench as the bench reads it. The script that ran them and
swept the pairs was a scratch file outside the project and is not committed.

1. The Mueller-Muller zero lies late in the eye. At 1 GBd both presets leave a first precursor
   of about -50 mV against a main cursor near 280 mV, so h(-1) = h(+1) is met only on the pulse's
   falling side. Trained with no jitter tone at all, the six runs choose gDC 0 to 6 and hold
   their phase 0.11 to 0.26 UI late of the statistical eye's centre, and the detector's response
   turns over 0.25 to 0.33 UI later still. Their dither is 0.24 to 0.35 UIpp, and they read log10
   BER -4.5 (tt, A), -24.8 (tt, B), -10.1 (slow, A), -52.4 (slow, B), -4.3 (fast, A) and -5.8
   (fast, B).
2. Pairs with more boost centre that zero. A sweep of every pair on the model at each corner,
   with the detector's static zero found from its vote balance and the statistical eye read
   there with the dither of the tt run of preset B under the 10 MHz tone (0.415 UIpp), gives
   log10 BER below -12 only for about gDC 8 to 16 with preset B, and gDC 18 to 24 (tt, fast) or
   24 to 30 (slow) with preset A, each with some of the gDC2 codes. Chosen by the smaller of the
   inner eye at that zero and 0.28 UI late of it, the sweep picks pairs between -20 and -81 at
   every corner and preset.
3. In the logic those pairs do not hold. Past the best pair the detector's response has a flat
   middle about 0.12 UI wide, and the tracking gear, whose integral path weights a late vote
   twice, carries the phase to the early end of it, about 0.3 UI early of the eye's centre.
   Under the 500 kHz tone the threshold search itself drifts: its scan slots run the loop open
   for 35 cycles while the tone moves the data by up to 0.4 code a cycle, less what the
   frequency register follows.

Attempts
--------

Each row is one change to the logic, run on the 18 half-speed trainings (three corners, two
presets, three tone sets). The base is the logic as committed: 10 trained, 4 at -12 or below.

.. list-table::
   :header-rows: 1

   * - Change at half speed
     - Trained
     - At -12 or below
     - What happened
   * - Proportional step 1/2 code for an early vote and 1 code for a late one
     - 8
     - 4
     - the held phase did not move (mean -0.027 UI against -0.025 UI at tt, preset A, 10 MHz),
       because the detector's response is steep at its zero
   * - Proportional step 1/2 code, frequency held at 7/16 code a cycle instead of 3/8
     - 4
     - 3
     - the 500 kHz tone slips the loop in training
   * - No integral path in the tracking gear (runs without a tone only)
     - 6 of 6
     - 3 of 6
     - dither 0.21 to 0.29 UIpp against 0.24 to 0.35; tt and fast with preset A still -4.4 and -4.1
   * - Threshold search 9 codes (0.28 UI) late of the held phase in its scan slots
     - 8
     - 0
     - the search moved to pairs with more boost (gDC 12 to 30 in most runs), which then held
       their phase about 0.3 UI early in tracking
   * - Each search step in two scan slots, 9 codes late and 5 codes early, passing only when both
       stay open
     - 7
     - 2
     - tt, B, 10 MHz -87 and slow, A, 10 MHz -32; ten of the twelve runs under the 500 kHz tone
       failed in training, and the two at tt that trained chose little boost (-3.5)
   * - The same with the tracking gear's integral steps equal (4 units each way)
     - 8
     - 3
     - three of the four 10 MHz runs at tt and slow reach -33 to -50; no run at fast and no run
       under the 500 kHz tone reaches -12
   * - The same with the tracking gear from the threshold search on
     - 5
     - 1
     -
   * - Paired search with scan slots of 12 cycles instead of 35
     - 7
     - 0
     -

As a diagnostic only (not a change to the bench), the paired search with equal integral steps
was also run with the tones started after training. 15 of 18 trained and 4 reached -12 or below,
but under both tones every run that trained still wandered over the whole UI in tracking, so the
training under the tone is not the only miss.

The row ``ber_half`` therefore stays in the pending list. What the runs point to is a half-speed
detector whose zero does not follow the precursor, or a loop with less delay, rather than
another choice of gains: the tracking gear must slew 0.4 code a cycle for 1 UIpp at 500 kHz, and
with about five cycles from a sample to the interpolator that slew alone sets a dither of some
0.13 UIpp, which with the zero 0.2 UI late leaves no margin on the late side. The logic bench
measures the same loop at 0.379 UIpp under both tones at half speed on the nominal parameters,
against the 0.37 UIpp budget (the note on the loop error with both jitter tones).
