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
     - Logic bench cases ``jitter_full_rate`` and ``jitter_half_rate`` (peak-to-peak phase
       error under both tones against 0.37 UI), and the ``ber`` row of the model bench.
   * - R2
     - At 150 mVppd and 0.45 UI a lens eye is only 0.27 to 0.33 UI wide at +-30 mV, less than the
       0.53 UI horizontal closure.
     - serious
     - Eye targets of 250 mVppd, 0.65 UI at zero and 0.53 UI at +-30 mV at every corner, BER on
       the statistical eye at the phase the logic holds.
     - The lane bench prints ``eye_width_30mv_ui`` at every corner, and the model bench's
       ``ber`` row estimates BER on the statistical eye at the phase the logic holds.
   * - R3
     - During an eye scan the shared error slicer gives votes with no phase information, so the
       phase walks 8 to 34 codes, or drifts 0.46 to 4.9 UI at 300 ppm when frozen.
     - serious
     - The error slicer is shared in time in slots of 35 cycles, votes masked in scan and detect
       slots while the phase register keeps adding the frequency register, with a 6-step binary
       threshold search.
     - Logic bench case ``ppm_300`` (training at +300 ppm) and the slot unit test
       ``tests/test_rtl_slots.py``.
   * - R4
     - pd removed the bias of the clock path, so clk_div stopped in idle and the logic could not
       leave it. A pd register with a synchronous reset comes up unknown.
     - serious
     - rx_bias feeds the interpolator, clkbuf and deserialiser from ``nbias_clk``, which pd never
       removes. pd gates only ``nbias_ctle`` and the slicer branches of clkbuf. Reset is
       asynchronous and sets pd.
     - The reset test in Icarus with clk_div held low and held high (``reset_unknown`` row of
       the logic bench), and the pi bench's rows ``clock_idle_stop`` and ``clock_idle_deser``
       (slicer clocks held low, deserialiser clocks running while pd is asserted). The
       transistor idle-exit run of the whole lane is later work.
   * - R5
     - At half speed the main cursor at the slicer is about 380 mV, above the 300 mV full scale of
       the DAC, so dLev sticks at 63.
     - serious
     - dac_ladder has a range bit that doubles full scale, set at half speed and when dLev
       saturates.
     - Logic bench case ``half_speed`` (range bit set from the start at half speed), and the
       model bench's ``dac_range_half`` from the half-speed AC response at the trained codes.
   * - R6
     - An 18-bit phase and frequency add misses 4 ns at the slow Liberty corner by 1.9 to 6.1 ns.
     - serious
     - The one-cycle recurrence is kept to 10 bits or fewer by updating the frequency register a
       cycle earlier.
     - Timing run of the loop filter alone (``rtl/time_loop_filter.tcl``, figures in
       ``rtl/README.rst``), then the flow_setup row, which is later work.
   * - R7
     - With 0 V in, offset and noise toggle the data in about 88 % of lanes, and the PRBS7
       checker counts no errors on an all-zero stream.
     - moderate
     - Signal detect with the error slicer at a fixed threshold of about 35 mV, PRBS check only at
       a ones density of 40 to 60 %, polarity reported.
     - Logic bench cases ``no_transitions_positive``, ``no_transitions_negative`` and
       ``data_stuck_zero``, and the PRBS7 checker's unit test.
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
     - Logic bench case ``training_cycles``, which prints the cycles of each training.
   * - R11
     - With fault reruns CI takes 46 to 61 min on 2 cores.
     - moderate
     - Faults aimed at block benches, never the lane, block characterisation near 2 CPU-min a
       bench and corner, CI budget 30 min on 8 cores and 70 min on 2.
     - ``.ci/run`` prints its wall time and core count. The last clean-clone run took 3961 s on
       8 cores, over the budget; the README names the benches that take the time.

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
     - Fixed. A slot holds one threshold for 35 cycles and its first 3 words are discarded. The
       sample model carries the ladder's settling and the deserialiser's latency, both measured
       by the model bench at the corner.
     - Logic bench case ``scan_settling`` with the ladder at its 8 ns budget, and the model
       bench's ``ladder_settle_ns`` and ``deser_latency_ns``.
   * - S2
     - Nothing defines which dout bit each eout bit belongs to, so a one-word skew or an inverted
       error path would go unseen by the lane bench.
     - Fixed in the definition. dout[0] is the earliest bit of the word, eout[k] is the error bit
       of dout[2k] in the same word, and 1 means above the threshold.
     - The lane bench checks every error bit against the slicer input at the error slicer's
       decision instant and its threshold there, measured at the lane's code
       (``eout_mismatches``, row ``error_bit_agreement``), and the order of the bits
       (``error_order_ok``).
   * - S3
     - The loop centres only the even samples, so duty-cycle error of the odd clock places every
       odd sample off centre unseen by the model.
     - Fixed. Each slicer clock has its own driver, with a dummy on the odd phase, and the model
       estimates BER for each data slicer at its own phase.
     - The pi bench's ``clock_spacing`` row and the model bench's ``log10_ber_even`` and
       ``log10_ber_odd``.
   * - S4
     - The edge of word_clk on which the host captures the word is not defined.
     - Fixed in the logic. word and word_valid change on the falling edge of word_clk. The flow
       must still constrain them against word_clk.
     - ``tests/test_rtl_gearbox.py``; the flow's constraint is later work.

3. Findings on the first lane
=============================

The first transistor lane and the change of plan that it caused were read again against the
specification, together with the lane's own waveforms. The table below keeps each finding with
the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 35 30 30

   * - No.
     - Failing case
     - Fix
     - Test or run
   * - L1
     - Slots of 16 cycles alias with PRBS7, so each scan step sees 57 of the 127 positions.
     - Slots of 35 cycles, of which 32 words are kept.
     - Logic bench case ``scan_positions`` (every position seen by every scan step).
   * - L2
     - Two discarded words leave about 5 ns for the ladder against its 8 ns budget.
     - Three words discarded in every slot.
     - Logic bench case ``scan_settling``, and the ladder's settling measured by the model
       bench at every corner.
   * - L3
     - The error slicer's threshold collapses away from tt, because its threshold pair sits
       150 to 225 mV below the kicked common mode of the data pair.
     - The threshold nets are coupled to both slicer inputs, so both pairs see the same kicked
       common mode, and the ladder's common mode is held by a loop with held outputs.
     - The threshold bench's rows (``threshold_gain_low``, ``threshold_gain_high``,
       ``threshold_monotonic``, ``threshold_common_mode``, ``threshold_ripple``) at every corner,
       with the slicer clocks' edge as the pi bench measures it, and the lane's
       ``eout_mismatches`` at the error slicer's decision instant (row
       ``error_bit_agreement``): the error slicer weighs its input after the clock edge, so the
       lane measures that instant and the threshold there at its own code (the note on the
       error bits that follow the input after the clock edge).
   * - L4
     - The model's eye is 15 to 36 % larger than the transistors', and its phase is off.
     - Kickback was found to be the main cause and the termination's spread the second, with no
       CTLE compression. The model's eye comes from the front end fitted in a transient with
       the slicers clocked, and the slicers' aperture is added to the clock phases.
     - The ``model_agreement`` row and the lane's ``sample_phase_error_ui`` at every corner.
   * - L5
     - The split clock drivers load the converter 3:2.
     - A dummy driver and load on the odd phase.
     - The pi bench's ``clock_spacing`` and ``clock_error_skew`` rows.
   * - L6
     - The horizontal budget left out the odd slicer's spacing and the lock offset.
     - Closure of 0.61 UI, and BER for each data slicer at its own phase.
     - The model bench's ``log10_ber_even`` and ``log10_ber_odd``.
   * - L7
     - Kp of 1/2 code slews too little at half speed, and scan slots mask votes.
     - A tracking gear at both rates (1/4 and 1/2 code at full rate, 3/4 code at half speed,
       whose measured slew of 1.79e6 UI/s exceeds the 1.6e6 UI/s needed), gains set from runs
       with the slots in place. The half-speed loop error is 0.379 UIpp against 0.37 UIpp and
       stays open.
     - Logic bench cases ``jitter_full_rate``, ``jitter_half_rate`` and ``half_speed``.
   * - L8
     - Signal detect passes on a stopped error slicer that holds its last decision.
     - Training starts after pd is released and t_wake has passed, and detect needs e = 1 on 25
       to 75 % of samples and transitions.
     - Logic bench case ``error_stuck_one``.
   * - L9
     - The lane costs 2.3 CPU-s a bit, not 1.
     - Budget from the measured cost, never fewer bits or corners.
     - ``.ci/run`` prints its wall time and core count. The last clean-clone run took 3961 s on
       8 cores, over the budget; the README names the benches that take the time.

4. Findings on the trained lane
===============================

The lane trained by the logic on the model was read again from a clean clone at tt, slow and fast,
with its netlists, its waveforms at the slicer inputs and clocks, the logic and the model. The
table below keeps each finding with the test or run that covers it. Findings whose test is later
work stay in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 35 30 30

   * - No.
     - Failing case
     - Fix
     - Test or run
   * - K1
     - The model that trains the logic was 17 to 30 % off the transistors, because kickback and
       the termination's spread were missing from it, so the dLev it found lay above every
       sample of a 1 at tt and fast and the error slicer carried no timing there.
       ``model_agreement`` compared the lane with a pulse fitted to the same front end.
     - Neutralising dummies on the input pairs of slicer_data. slicer_err carries none, because
       its own dummies moved its threshold pair off the data pair's common mode (K9). The
       model's front end comes from block simulations alone: the AC responses loaded by the
       slicers, the receiver's input impedance on the channel (checked against the
       termination's DC bench), and the kickback bench's line through the disturbances of a
       PRBS7 pattern at the decision instants. The pulse fitted to the clocked front end runs
       outside CI (``make frontend-fit``).
     - The kickback bench's row ``slicer_kickback`` at every corner, the lane's
       ``error_high_pct`` (row ``error_bit_share``) and ``model_agreement`` judged on the model
       that trained the logic.
   * - K2
     - The logic misses 4 ns at the slow Liberty corners on the path from the captured vote into
       the loop filter, and reset fans out unbuffered.
     - A registered vote selecting sums and lines formed a cycle ahead, and a reset tree that
       the flow buffers and times for recovery and removal.
     - The ``flow`` bench's rows: routing, antennas, hold, derate and period met, setup
       -0.959 ns at ss_n40C_1v60 and -0.407 ns at ss_100C_1v60 (``flow_setup`` in
       ``signoff/pending``, its attempts in the note on the logic's setup slack).
   * - K3
     - The even-to-odd clock spacing rests on minimum-size converter inverters, with a sigma of
       about 12 ps against 5 ps, and half speed is never simulated in pi or clkbuf.
     - The interpolator's outputs are AC-coupled into two preamplifiers, the second limiting,
       ahead of a second coupling, and the first inverters are four times wider. No duty-cycle
       loop. The clock bench's sigma fell from 74.5 to 6.53 ps, still above the row.
     - The clock bench's row ``clock_spacing_mismatch`` (20 fixed-seed samples at tt, not met,
       its attempts in the note on clkbuf even-to-odd spacing under mismatch), and the pi
       bench at both rates with the rows ``pi_inl_half``, ``pi_monotonic_half``,
       ``clock_spacing_half`` and ``clock_error_skew_half``.
   * - K4
     - Two Monte Carlo runs of the same slicer disagreed by a factor of two (sigma 1.98 and
       4.13 mV).
     - The model's offset deck drew with the header's seed, because ngspice keeps the first
       ``.option seed`` it reads. Its seed now comes ahead of the header and the deck checks
       the seed in force. The row's 20 seeds draw an unusually narrow set of slicers.
     - The model bench's ``offset_sigma_mv`` and the ``slicer_offset`` row, compared in the note
       on the slicer offset Monte Carlo seed.
   * - K5
     - Random jitter was cut at 9 sigma, which set the printed BER, and half speed had no BER.
     - Gaussian tails to the BER floor, the eye height and width at 1e-12 at the held phase,
       and a half-speed estimate.
     - ``tests/test_stateye.py`` (random jitter alone against the Q function), the model
       bench's ``held_eye_height_mv`` and ``held_eye_width_ui``, and the row ``ber_half``
       (not met; its runs are in the note on the half-speed BER estimate).
   * - K6
     - The logic bench runs on idealised parameters and some cases check little.
     - Cases on the model bench's parameter sets at slow and fast, committed beside their
       generator (``make logic-parameters``), with 0.01 UI RMS of random jitter. The jitter
       cases count PRBS errors, the 300 ppm case holds the frequency register within 30 % of
       the offset's value, and the stuck-at-zero case requires no_signal.
     - The logic bench's 24 cases, of which the three half-speed jitter cases fail
       (``logic_failures`` in ``signoff/pending``).
   * - K7
     - The offset decks clocked the slicers with 50 ps edges, where the lane's rise in 81 to
       111 ps, and the clock buffer's most sensitive nets carried no wire estimate.
     - Both offset decks take the clock edge of the lane's clock path, the model's from the pi
       bench at the corner and the row's at the tt figure. The drawn interpolator and clock
       buffer replace the wire estimates, and every bench simulates their extracted netlists.
     - ``tests/test_model_bench.py`` (the decks' clock edges), the ``slicer_offset`` row, the
       model bench's offset sigma, the pi rows on the extracted netlists in both
       configurations, among them ``pi_inl_drawn``.
   * - K8
     - CI's time depends on the machine's load and will exceed 7,200 s on 2 cores.
     - Cut the lane's CPU without fewer bits or corners, run configurations side by side.
     - ``.ci/run`` prints its wall time, later work for the CPU seconds.
   * - K9
     - Neutralising only the input pairs could move the error slicer's threshold pair away from
       the data pair's common mode.
     - Neutralised in the same proportion, the threshold pair sat 34 to 45 mV off, so
       slicer_err has no dummies and a 16.5 um threshold pair.
     - The threshold bench's rows, among them ``threshold_common_mode``, on the clocked slicers
       with the neutralised data slicers at every corner.
   * - K10
     - The dLev row needs the model's data level within about 15 % of the lane's, tighter than
       ``model_agreement``.
     - None to the row.
     - The row ``error_bit_share`` itself.
   * - K11
     - A registered vote adds a cycle of latency unless the lines are formed ahead.
     - Next phase and lines formed for each candidate step during the vote's cycle.
     - The logic bench's jitter cases at both rates, which print the latency (2 cycles from a
       word's capture to the lines), and ``tests/test_rtl_logic.py``.
   * - K12
     - The slow-cold Liberty corner must gate setup, not only be recorded.
     - Setup and recovery slack taken over ss_100C_1v60, ss_n40C_1v60 and ff_n40C_1v95.
     - The ``flow`` bench's ``flow.setup_slack_ns`` and ``flow.hold_slack_ns``, worst over the
       three corners, each timed in its own session on parasitics extracted at its RC corner.
   * - K13
     - The plan's runs exceed its CI budget, and a duty-cycle loop would multiply them.
     - No duty-cycle loop, the fitted front-end pulse outside CI, the threshold rows from the
       model bench. The clock bench costs about 17 CPU-s a sample, most of it in the 18 periods
       in which its three couplings settle.
     - ``.ci/run`` prints its wall time; the fitted pulse now runs only as ``make frontend-fit``;
       the clock bench's 20 samples in CI.
   * - K14
     - With the estimate's jitter and offsets on the samples, preset A locks 0.12 to 0.17 UI late
       of the eye centre and reads log10 BER -6.1 at tt.
     - None kept after four groups of attempts.
     - Row ``ber_jitter_seeds``, pending.

5. Findings on the drawn clock path
===================================

The review of the drawn clock path ran the clean-clone CI, read the netlists, notes and layout
pictures, ran the logic once through the kit's stock OpenROAD flow, and studied the half-speed
timing loop with a behavioural model of its own. The table below keeps the findings whose test
exists. The others stay in ``signoff/pending`` or in the plan's later steps.

.. list-table::
   :header-rows: 1
   :widths: 5 35 30 30

   * - No.
     - Failing case
     - Fix
     - Test or run
   * - N1
     - The clean-clone CI took 4,219 s and 20,460 CPU-s on 8 cores, with more than 30 ngspice
       runs at once, a model bench rerun at every corner by one planted fault, and lanes of
       2.9 to 3.3 CPU-s a bit, so a 2-core machine would need about 10,000 s.
     - One worker budget of lock-file slots for every simulator run of every bench,
       configuration and fault copy, sized from the cores by ``make``. KLU in the lane,
       interpolator and threshold decks, the lane without the runs that give only model figures,
       one 300 ppm training, the kickback and 500 MHz interpolator rows read from the model
       bench's own runs, the 1 GHz table alone in the pi benches, and the odd-clock fault on the
       short ``restart`` bench. Cheaper aperture, kickback-pattern and deserialiser runs moved
       the trained codes and were taken out again.
     - ``.ci/run`` prints its wall and CPU seconds, each bench's CPU seconds and the most ngspice
       runs below it at once, and fails above the core count. The clean-clone run of the commit
       that brought the budget in took 2,505 s and 16,645 CPU-s with at most 8 ngspice runs at
       once on 8 cores. The clean-clone run on 291ec12, on another 8-core machine, took 895 s
       and 5,689 CPU-s with at most 8 at once, within the plan's 30 minutes and 9,000 CPU-s
       there. With the flow, the run on 6e9b595 took 1,185 s and 7,455 CPU-s and the run on
       a109431, with the same figures, 1,480 s and 9,499 CPU-s, so the budget is not held from
       run to run (``ci-budget`` in ``signoff/pending``).
   * - N7
     - The routed logic was 3.5 ns short of 4 ns at ss_n40C_1v60 on 290 endpoints, and the
       flow took 21 minutes on 2 threads in every CI.
     - Registered vote with lines formed ahead, time-outs and counts in narrow parts with
       registered carries, a one-hot sequencer and a registered host port (a write acts a cycle
       later, a read is valid two cycles after its address), 610 flip-flops and about 3,300
       cells after synthesis. The flow bench holds 2 slots of the worker budget.
     - The ``flow`` bench's rows and its CPU seconds in the CI table. Setup is still
       -0.959 ns at ss_n40C_1v60 (``flow_setup`` in ``signoff/pending``, note on the logic's
       setup slack).
