=====================================
asabaudlink design review of the plan
=====================================

1. Findings
===========

The plan was reviewed before any design work by reviewers who had no part in it, working cases
through it by hand and with small behavioural loop models. The table below keeps each finding with
its severity, the fix taken into the plan, and the test or run that covers it. A test named as
later work does not exist yet, and the finding stays open in ``signoff/pending`` until it does.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - With Kp of 1 code, 4 cycles of latency and votes on 68 % of cycles, the bang-bang loop hunts
       +-5 codes (0.31 UIpp) and 0.52 to 0.60 UIpp under both jitter tones, against 0.11 UI
       budgeted.
     - serious
     - Latency of at most 2 cycles of clk_div, fractional phase register with Kp of 1/2 code,
       Kp and Ki from a bit-true loop run, loop error budgeted at 0.37 UIpp.
     - Logic bench phase-error histogram with both tones and the model bench BER row (later
       work). The first-cut model loop (``model/cdr.py``) already uses Kp of 1/2 code and a
       latency of 2 words.
   * - R2
     - At 150 mVppd and 0.45 UI a lens eye is only 0.27 to 0.33 UI wide at +-30 mV, less than the
       0.53 UI horizontal closure.
     - serious
     - Eye targets of 250 mVppd, 0.65 UI at zero and 0.53 UI at +-30 mV at every corner, BER on
       the statistical eye at the phase the logic holds.
     - The lane bench prints ``eye_width_30mv_ui`` at every corner it runs. The BER row of the
       model bench is later work.
   * - R3
     - During an eye scan the shared error slicer gives votes with no phase information, so the
       phase walks 8 to 34 codes, or drifts 0.46 to 4.9 UI at 300 ppm when frozen.
     - serious
     - The error slicer is shared in time, dLev and votes on even cycles of clk_div and the scan
       threshold on odd cycles, with a binary threshold search.
     - Logic bench case that trains at +300 ppm (later work).
   * - R4
     - pd removed the bias of the clock path, so clk_div stopped in idle and the logic could not
       leave it. A pd register with a synchronous reset comes up unknown.
     - serious
     - rx_bias feeds the interpolator, clkbuf and deserialiser from ``nbias_clk``, which pd never
       removes. pd gates only ``nbias_ctle`` and the slicer branches of clkbuf. Reset is
       asynchronous and sets pd.
     - Built into rx_bias, whose nbias_clk feeds the interpolator and clkbuf whatever pd is.
       clkbuf does not yet stop the slicer clocks in idle, because its one pair of outputs serves
       the slicers and the deserialiser alike (listed as ``clkbuf-idle``). The transistor
       idle-exit bench and the Icarus reset case with clk_div stopped are later work.
   * - R5
     - At half speed the main cursor at the slicer is about 380 mV, above the 300 mV full scale of
       the DAC, so dLev sticks at 63.
     - serious
     - dac_ladder has a range bit that doubles full scale, set at half speed and when dLev
       saturates.
     - Built into dac_ladder. The lane bench sets the range bit when the model's dLev exceeds
       300 mV. The half-speed logic case and the range printed by the model bench are later
       work.
   * - R6
     - An 18-bit phase and frequency add misses 4 ns at the slow Liberty corner by 1.9 to 6.1 ns.
     - serious
     - The one-cycle recurrence is kept to 10 bits or fewer by updating the frequency register a
       cycle earlier.
     - Timing run of the loop filter alone at ss, then the flow_setup row (later work).
   * - R7
     - With 0 V in, offset and noise toggle the data in about 88 % of lanes, and the PRBS7
       checker counts no errors on an all-zero stream.
     - moderate
     - Signal detect with the error slicer at a fixed threshold of about 35 mV, PRBS check only at
       a ones density of 40 to 60 %, polarity reported.
     - Logic bench cases for no transitions with offsets of both signs and for data stuck at zero
       (later work).
   * - R8
     - At an offset sigma of 5 mV the statistic over 20 samples exceeds 15 mV in 60 % of draws.
     - moderate
     - slicer_data sized for a sigma of 3.5 mV or less, its input capacitance carried into the
       shelf's output pole.
     - The slicer_offset row over 20 fixed-seed samples.
   * - R9
     - A switched shelf capacitor needs 60 to 356 pF, doubled at half speed.
     - moderate
     - Shelf gm of about 5 mS, Cs sized once for the deepest code (about 24 pF, 48 pF at half
       speed), gDC2 set by the Rs bank alone.
     - The ctle bench over every code pair in both modes, and the area in the datasheet.
   * - R10
     - Scanning 256 code pairs with a 64-step threshold scan takes 1.05 M cycles.
     - moderate
     - Coarse-to-fine gDC search and a 6-step binary threshold search, under 150,000 cycles.
     - The logic bench prints its training cycles (later work).
   * - R11
     - With fault reruns CI takes 46 to 61 min on 2 cores.
     - moderate
     - Faults aimed at block benches, never the lane, block characterisation near 2 CPU-min a
       bench and corner, CI budget 30 min on 8 cores and 70 min on 2.
     - ``.ci/run`` prints its wall time and core count.

2. Cases from a second reading of the plan
==========================================

A second reading of the plan raised the cases below. Each is entered with its status in the
current design.

.. list-table::
   :header-rows: 1
   :widths: 5 35 30 30

   * - No.
     - Case
     - Status
     - Test or run
   * - S1
     - The shared error slicer samples a scan threshold before the ladder has settled, so a scan
       reads every eye as closed.
     - Not built yet. The sequencer must hold each threshold for several cycles and discard words
       whose samples were taken before the ladder settled, allowing for deserialiser latency. The
       sample model must carry the measured settling time and latency.
     - Listed in ``signoff/pending`` under the logic.
   * - S2
     - Nothing defines which dout bit each eout bit belongs to, so a one-word skew or an inverted
       error path would go unseen by the lane bench.
     - Fixed in the definition and checked on transistors. dout[0] is the earliest bit of the
       word, eout[k] is the error bit of dout[2k] in the same word, and 1 means above the
       threshold. The check finds about a quarter of the error bits at odds with the sampled
       input against vthp - vthn, which stays open under ``eout-threshold-agreement``.
     - The lane bench checks every error bit against the sampled slicer input and threshold
       (``eout_mismatches``, ``error_order_ok``) and prints the early and late votes.
   * - S3
     - The loop centres only the even samples, so duty-cycle error of clkb places every odd sample
       off centre unseen by the model.
     - Still open and listed. The interpolator bench now loads clk and clkb with the two data
       slicers and the error slicer, and prints ``skew_ps``. clkb rises 32 to 40 ps (0.07 UI)
       early at every corner, because clk carries two slicers. A BER estimate for each data
       slicer at its own phase, with this skew in the closure budget, is later work.
     - ``skew_ps`` of the pi bench; the model bench BER row (later work).
   * - S4
     - The edge of word_clk on which the host captures the word is not defined.
     - Not built yet. word and word_valid must change on the falling edge of word_clk and be
       captured on the rising edge, with the outputs constrained against word_clk in the flow.
     - Listed in ``signoff/pending`` under the logic.
