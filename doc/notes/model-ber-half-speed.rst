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

With the final slicers and the model taking the kickback line of the PRBS7 pattern, the
half-speed training at tt failed its PRBS check under both tones with both presets, and with the
10 MHz tone alone preset A reached only -3.7 (``signoff sim signoff/asabaudlink.toml model
--corner tt``). The row's figure is therefore 0 at every corner.

The vertical eye is ample, so the miss is the loop's: at 125 MHz the proportional path's dither
and the 500 kHz tone together leave too little of the eye's width. The logic bench measures the
same loop at 0.379 UIpp under both tones at half speed on the nominal parameters, against the
0.37 UIpp budget (the note on the loop error with both jitter tones). No attempt at the loop was
made here. The row ``ber_half`` stands in the pending list until the loop is reworked together
with the registered vote, whose latency it must also absorb.
