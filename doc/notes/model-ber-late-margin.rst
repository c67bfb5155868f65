BER estimate closed by the late side of the eye
===============================================

The first full run of the model bench at tt estimated log10 BER of -4.4 for preset A with both
jitter tones, against -12 required, while preset B reached -31. Without the loop's tracking
error the statistical eye of preset A at 1e-12 (RJ, DJ, noise and 3-sigma offset included)
spans -0.46 to +0.17 UI around the peak-distortion centre, where the Mueller-Muller loop
settles (+0.03 UI on average). The eye is lopsided because the equalised pulse falls faster
after its peak than it rises before it. The loop's phase error spans 0.41 UIpp with both tones
and still 0.38 UIpp with the 10 MHz tone alone, so its own hunting reaches past the late edge.
Later runs, with the ladder and thresholds changing between them, gave -4.0 to -5.3 for preset
A. In the last of them the held sample of preset B lies 0.12 UI late of the centre of its 1e-12
eye. No fix is made in the model. The lock point must move earlier or the loop's error must
shrink below about 0.3 UIpp, and the bench's BER row shows when either is done. The runs were
the model bench by hand with the tt header and the cells of that time, two workers.

The loop's tracking gear now weights a late vote twice as much as an early one, so it settles
where two early votes come for each late one, and its loop error is smaller (see the note on the
loop error with both tones). Training and the BER estimate were rerun on the parameters saved by
the tt run of the model bench, with the bench's own training and statistical-eye functions, and
without its block simulations. The estimates are listed below as log10 BER of the even and odd
slicer.

.. list-table::
   :header-rows: 1

   * - Preset, tones
     - Before
     - After
   * - A, both
     - -5.3, -5.5
     - -22.3, -27.8
   * - A, 500 kHz
     - -9.8, -8.9
     - -24.0, -22.1
   * - A, 10 MHz
     - -13.3, -14.1
     - -26.5, -31.1
   * - B, every tone set
     - -34 or lower
     - -300, the floor of the estimate

With both tones and preset A, the loop error fell from 0.40 to 0.33 UIpp and the mean phase
error moved from +0.040 to -0.019 UI, so most of the margin comes from the smaller loop error.
The full model bench, with its block simulations, was not run.
