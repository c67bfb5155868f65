Crossed corners
===============

1. Corners
----------

The locked corners pair slow transistors with high resistors and capacitors at 1.71 V and 125 °C,
and fast transistors with low ones at 1.89 V and -40 °C. The supply range of 1.8 V ±5 % and the
temperature range of -40 to 125 °C also allow the crossings below, so each block's shortest bench
was run once at each of them, outside CI.

The crossed corners are defined in the table below.

.. list-table::
   :header-rows: 1

   * - Corner
     - Transistors
     - R and C
     - vdd
     - Temperature
   * - ss_cold
     - ss
     - high
     - 1.71 V
     - -40 °C
   * - ff_hot
     - ff
     - low
     - 1.71 V
     - 125 °C
   * - ss_rc_low
     - ss
     - low
     - 1.71 V
     - 125 °C
   * - ff_rc_high
     - ff
     - high
     - 1.89 V
     - -40 °C

2. Benches
----------

``char/crossed/run.py`` runs every bench below at each corner, two ngspice processes at a time,
and writes ``build/crossed/results.md``, ``results.rst`` and ``results.json``. The signoff benches
run by ``signoff sim`` on a configuration of kind models that the script writes to
``build/crossed/asabaudlink_crossed.toml``, with the project's cells and benches and the extra
corners but no rows. The design decks run by plain ngspice with the kit header of the corner from
``char/kit_header.py``. The deserialiser bench runs through its own module with the crossed
corners added to its corner table.

The benches and the blocks that they stand for are listed in the table below.

.. list-table::
   :header-rows: 1

   * - Bench
     - Blocks
     - Source
     - Figures
   * - pad_ac
     - rx_pad
     - char/frontend/rx_pad_ac.spice
     - pad capacitance of one leg at 1 GHz
   * - term_dc
     - rx_term
     - char/frontend/rx_term_dc.spice
     - differential resistance
   * - bias_op
     - rx_bias
     - char/frontend/rx_bias_op.spice
     - vcm, mirror currents and power, with pd low and high
   * - ctle
     - ctle_peak, ctle_shelf
     - signoff bench ctle (benches/ctle.py)
     - boost, half-rate delta and gain over all 256 code pairs
   * - slicer
     - slicer_data
     - signoff bench slicer (benches/slicer.sp), no mismatch
     - offset
   * - slicer_mc
     - slicer_data
     - signoff bench slicer with 20 fixed-seed mismatch samples
     - mean ± 3 sigma of the offset
   * - slicer_timing
     - slicer_data
     - char/slicer/slicer_timing.sp
     - clock-to-q at 5 mV
   * - err_timing
     - slicer_err
     - char/slicer/slicer_err_timing.sp
     - clock-to-q at 5 mV
   * - threshold
     - slicer_err, dac_ladder
     - char/crossed/threshold_gain.sp
     - effective threshold over vthp - vthn at code 63
   * - dac_settle
     - dac_ladder, slicer_err
     - char/slicer/dac_settle.sp
     - settling error 8 ns after a code step, power
   * - pi
     - pi, clkbuf
     - signoff bench pi (benches/pi.py)
     - INL, smallest step, clock spacing and power over 64 codes
   * - deser_full, deser_half
     - deser
     - char/deser/deser_bench.py, 160 PRBS7 bits
     - bit errors of the words, power

Every figure comes from the schematics in the tree at the time of the run. The results were made
by ``build/venv/bin/python char/crossed/run.py`` with its default blocks and crossed corners, and
by the same command with ``--corners tt,slow,fast`` for reference. Each run inside it is one of
the following commands, and ``build/crossed/results.md`` lists every one in full:

- ``signoff sim build/crossed/asabaudlink_crossed.toml BENCH --corner CORNER --samples 0 -j 1``
  for ctle, slicer and pi, and ``--samples 20`` for slicer_mc,
- ``ngspice -b DECK`` on a copy of the deck under ``build/crossed/runs/`` that includes the
  corner's kit header,
- ``char/crossed/run.py --deser-case CORNER RATE DIR`` for the deserialiser.

A subset is rerun with ``--blocks`` or ``--benches`` and ``--corners``, and the stored results of
the other benches are kept. The script exits non-zero when a run fails or gives no figure. A miss
is a result and does not change the exit status.

3. Results
----------

A row of the specification is held at every crossed corner, although the CTLE rows name only the
slow corner. A budget of the architecture that applies at every corner is judged as well. A budget
given at tt and a figure given for comparison are shown without a verdict. The data slicer is held
to the 250 ps at 5 mV that the architecture gives for the error slicer, and the settling of
dac_ladder, which the architecture sets at the slow corner, is held at every corner. The tt, slow
and fast columns were run by the same script for reference.

The results are given in the table below.

.. list-table::
   :header-rows: 1

   * - Block
     - Bench
     - Figure
     - Limit or budget
     - ss_cold
     - ff_hot
     - ss_rc_low
     - ff_rc_high
     - tt
     - slow
     - fast
   * - rx_pad
     - pad_ac
     - cpad_ff
     - 180 fF a leg, budget at tt
     - 184
     - 174
     - 187
     - 171
     - 179
     - 187
     - 171
   * - rx_term
     - term_dc
     - rdiff_ohm
     - 100 ohm ±20 %, budget
     - 109 pass
     - 88.6 pass
     - 88.2 pass
     - 110 pass
     - 98.7 pass
     - 117 pass
     - 83.3 pass
   * - rx_bias
     - bias_op
     - power_uw
     - 0.3 mW, budget at tt
     - 25.5
     - 29.3
     - 31.3
     - 29.2
     - 30.3
     - 23.5
     - 38.8
   * - rx_bias
     - bias_op
     - vcm_v
     - 0.69 vdd, for comparison
     - 1.18
     - 1.18
     - 1.18
     - 1.31
     - 1.25
     - 1.18
     - 1.31
   * - rx_bias
     - bias_op
     - mirror_clk_ua
     - 50 uA unit, for comparison
     - 49.2
     - 49.3
     - 49.1
     - 49.4
     - 49.3
     - 49.1
     - 49.4
   * - rx_bias
     - bias_op
     - pd_mirror_clk_ua
     - stays on in pd, for comparison
     - 49.2
     - 49.3
     - 49.1
     - 49.4
     - 49.3
     - 49.1
     - 49.4
   * - ctle_peak
     - ctle
     - boost_db
     - 10 dB (slow), row
     - 21.2 pass
     - 19 pass
     - 18.6 pass
     - 21.6 pass
     - 20.8 pass
     - 19.4 pass
     - 20.2 pass
   * - ctle_shelf
     - ctle
     - half_rate_boost_delta_db
     - 1.5 dB (slow), row
     - 0.933 pass
     - 0.381 pass
     - 0.655 pass
     - 0.587 pass
     - 0.622 pass
     - 1.04 pass
     - 0.409 pass
   * - ctle_shelf
     - ctle
     - gain_1ghz_db
     - 6 dB, budget
     - 9.68 pass
     - 5.64 miss
     - 7.28 pass
     - 7.66 pass
     - 8.08 pass
     - 8.54 pass
     - 7.15 pass
   * - ctle_peak
     - ctle
     - peak_current_ma
     - 2.5 mA, budget at tt
     - 2.41
     - 2.46
     - 2.41
     - 2.49
     - 2.46
     - 2.4
     - 2.49
   * - ctle_shelf
     - ctle
     - shelf_current_ma
     - 2.5 mA, budget at tt
     - 2.27
     - 2.46
     - 2.36
     - 2.47
     - 2.41
     - 2.36
     - 2.47
   * - slicer_data
     - slicer
     - offset_mv
     - ±15 mV, row
     - 0 pass
     - 2.5e-06 pass
     - 0 pass
     - 2.5e-06 pass
     - 0 pass
     - 0 pass
     - 2.5e-06 pass
   * - slicer_data
     - slicer_mc
     - offset_low_mv
     - ±15 mV, row
     - -5.51 pass
     - -5.82 pass
     - -5.73 pass
     - -5.72 pass
     - -5.65 pass
     - -5.73 pass
     - -5.72 pass
   * - slicer_data
     - slicer_mc
     - offset_high_mv
     - ±15 mV, row
     - 6.05 pass
     - 6.36 pass
     - 6.29 pass
     - 6.32 pass
     - 6.23 pass
     - 6.29 pass
     - 6.32 pass
   * - slicer_data
     - slicer_timing
     - clk_to_q_rise_ps
     - 5 mV in 250 ps, budget
     - 173 pass
     - 131 pass
     - 178 pass
     - 112 pass
     - 138 pass
     - 178 pass
     - 112 pass
   * - slicer_data
     - slicer_timing
     - clk_to_q_fall_ps
     - 5 mV in 250 ps, budget
     - 223 pass
     - 174 pass
     - 237 pass
     - 141 pass
     - 179 pass
     - 237 pass
     - 141 pass
   * - slicer_err
     - err_timing
     - clk_to_q_rise_ps
     - 5 mV in 250 ps, budget
     - 187 pass
     - 131 pass
     - 181 pass
     - 103 pass
     - 136 pass
     - 180 pass
     - 103 pass
   * - slicer_err
     - err_timing
     - clk_to_q_fall_ps
     - 5 mV in 250 ps, budget
     - 218 pass
     - 161 pass
     - 222 pass
     - 123 pass
     - 163 pass
     - 222 pass
     - 124 pass
   * - dac_ladder
     - threshold
     - nominal_mv
     - 300 mV at code 63, for comparison
     - 290
     - 300
     - 286
     - 334
     - 310
     - 294
     - 327
   * - dac_ladder
     - threshold
     - gain
     - 0.8 to 1.2, for comparison
     - 0.952
     - 0.874
     - 0.895
     - 0.995
     - 0.965
     - 0.85
     - 1.06
   * - dac_ladder
     - dac_settle
     - settle_error_up_full_lsb
     - 1/2 LSB in 8 ns, budget
     - -0.0292 pass
     - 0.312 pass
     - 0.507 miss
     - 0.0448 pass
     - 0.125 pass
     - -0.0428 pass
     - -0.0705 pass
   * - dac_ladder
     - dac_settle
     - settle_error_down_full_lsb
     - 1/2 LSB in 8 ns, budget
     - 0.157 pass
     - 0.0105 pass
     - 0.0154 pass
     - 0.165 pass
     - 0.094 pass
     - 0.27 pass
     - 0.0138 pass
   * - dac_ladder
     - dac_settle
     - dac_power_mw
     - 0.4 mW, budget at tt
     - 0.3
     - 0.38
     - 0.346
     - 0.383
     - 0.362
     - 0.316
     - 0.422
   * - pi
     - pi
     - inl_lsb
     - 4 LSB, row
     - 1.47 pass
     - 0.81 pass
     - 1.27 pass
     - 0.529 pass
     - 0.692 pass
     - 0.89 pass
     - 0.73 pass
   * - pi
     - pi
     - min_step_lsb
     - 0.05 LSB, row
     - 0.164 pass
     - 0.584 pass
     - 0.361 pass
     - 0.594 pass
     - 0.581 pass
     - 0.494 pass
     - 0.561 pass
   * - pi
     - pi
     - pi_current_ma
     - 2 mA, budget at tt
     - 1.07
     - 1.09
     - 1.08
     - 1.1
     - 1.09
     - 1.07
     - 1.1
   * - clkbuf
     - pi
     - spacing_error_ps
     - ±5 ps, budget
     - 7.58 miss
     - 2.33 pass
     - 3.63 pass
     - 1.73 pass
     - 2.16 pass
     - 2.63 pass
     - 1.96 pass
   * - clkbuf
     - pi
     - error_skew_ps
     - ±5 ps, budget
     - 0.0829 pass
     - 0.0904 pass
     - 0.046 pass
     - 0.172 pass
     - 0.0902 pass
     - 0.0418 pass
     - 0.164 pass
   * - clkbuf
     - pi
     - duty_pct
     - 50 %, for comparison
     - 48.8
     - 50.4
     - 50.9
     - 48.9
     - 49.3
     - 50.9
     - 48.8
   * - clkbuf
     - pi
     - clkbuf_power_mw
     - 3 mW, budget at tt
     - 2.17
     - 2.7
     - 2.41
     - 2.9
     - 2.61
     - 2.39
     - 2.94
   * - deser
     - deser_full
     - data_errors
     - 0 of 144 bits, budget
     - 0 pass
     - 0 pass
     - 0 pass
     - 0 pass
     - 0 pass
     - 0 pass
     - 0 pass
   * - deser
     - deser_full
     - error_bit_errors
     - 0, budget
     - 0 pass
     - 0 pass
     - 0 pass
     - 0 pass
     - 0 pass
     - 0 pass
     - 0 pass
   * - deser
     - deser_half
     - data_errors
     - 0 of 144 bits, budget
     - 0 pass
     - 0 pass
     - 0 pass
     - 0 pass
     - 0 pass
     - 0 pass
     - 0 pass
   * - deser
     - deser_half
     - error_bit_errors
     - 0, budget
     - 0 pass
     - 0 pass
     - 0 pass
     - 0 pass
     - 0 pass
     - 0 pass
     - 0 pass
   * - deser
     - deser_full
     - power_mw
     - 1.5 mW, budget at tt
     - 0.627
     - 0.686
     - 0.662
     - 0.786
     - 0.718
     - 0.662
     - 0.786

4. Findings
-----------

Every block kept working at every crossed corner. Both rows of the interpolator, both CTLE rows
and the slicer offset row hold with margin, the termination stays within 100 ohm ±20 %, and the
deserialiser returns all 144 compared bits without error at both rates. Three budgets of the
architecture are missed, each at one crossing only.

- The CTLE gain at 1 GHz at its strongest codes is 5.6 dB at ff_hot, against the 6 dB that the eye
  budget assumes and 7.1 to 8.5 dB at the locked corners. Both crossings with low resistors at
  125 °C lose DC gain (4.7 dB at ff_hot and 5.7 dB at ss_rc_low, against 7.0 to 7.6 dB at the
  locked corners), and only at ff_hot does the gain at 1 GHz fall below the budget as well. The
  cause was not isolated further. The boost stays at 19.0 dB. The lane has not been run at this
  corner.
- The even-to-odd clock spacing of clkbuf is 7.6 ps off 1 UI at ss_cold, against ±5 ps at every
  corner and at most 2.6 ps at the locked corners. The interpolator holds its rows there, but its
  smallest step falls to 0.16 LSB and its INL rises to 1.5 LSB (0.49 and 0.89 LSB at slow). The
  cause was not isolated.
- After a code step from 0 to 63, dac_ladder is still 0.51 LSB from its final threshold 8 ns
  later at ss_rc_low, against ½ LSB. The same step leaves 0.31 LSB at ff_hot and at most 0.13 LSB
  at the other corners, so the error follows the hot corners with low passives rather than the
  locked slow corner.

The converter of clkbuf was since rebuilt for mismatch (note "clkbuf even-to-odd spacing under
mismatch"). The clock bench, which drives it through pi at code 8 with the real clock loads, then
gave the figures below at ss_cold without mismatch. The interpolator bench was not rerun there, so
the table above still holds the former clkbuf's figures.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_cold
     - tt
   * - spacing_error_ps
     - −0.25
     - 0.05
   * - clk_x_skew_ps
     - 0.77
     - 0.19
   * - clkbuf_power_mw
     - 2.86
     - 3.53

The ss_cold run used a configuration that ``config_text`` of ``char/crossed/run.py`` writes for the
corners ss_cold and tt, with the bench ``clock`` (``benches/clock.sp``) added, and the command
``signoff sim build/clock-work/asabaudlink_crossed_clock.toml clock --corner ss_cold --samples 0 -j 1``.
Like the other crossed runs it simulates pi from its schematic. The tt column comes from the
project's configuration, which simulates the extracted pi.

The interpolator bench was then run at ss_cold on the extracted pi (from ``make layout``) and the
rebuilt clkbuf's schematic, with a copy of that configuration that adds pi's layout key
(``signoff sim build/crossed-work/asabaudlink_crossed_pi.toml pi --corner ss_cold -j 1``). Over
all 64 codes it gave an even-to-odd spacing error of 4.33 ps at 2 GBd and 2.53 ps at 1 GBd
(budget 5 and 10 ps), an error-slicer skew of 0.84 ps, an INL of 0.88 LSB and a smallest step of
0.47 LSB, where the former clkbuf and the schematic pi had given 7.6 ps and 0.16 LSB.

The data slicer's clock-to-q at 5 mV reaches 237 ps at ss_rc_low, within the 250 ps budget. This
equals the figure at the locked slow corner, because the slicer and its deck contain no kit
resistor or capacitor. The effective threshold gain of the error slicer at code 63 lies between
0.87 and 1.00 at the crossed corners, inside the 0.85 to 1.06 that the same deck gives at the
locked corners.

5. Limits of these runs
-----------------------

The transistor lane was not run at the crossed corners, so no bit-error or eye figure is given
for them. Each bench ran once, at one seed, and the slicer offset without mismatch is zero by
symmetry at every corner, so only the 20-sample figure says anything about offset. The
deserialiser compares 144 bits at each rate, which proves no error rate.

The threshold deck drives slicer_err through 660 ohm per side at 0.724 vdd, without the
kickback of the other slicers that the lane adds, so its gain is given for comparison between
corners and is not held to the 0.8 to 1.2 budget. Only code 63 is searched, because each step of
the search is a whole transient of the ladder.

The figures of slicer_data, slicer_err, dac_ladder, pi and clkbuf come from the netlists in the
tree at the time of the run, and those blocks were still changing. They must be rerun whenever a
block changes, for example with
``build/venv/bin/python char/crossed/run.py --blocks slicer_data,slicer_err,dac_ladder,pi,clkbuf``.
