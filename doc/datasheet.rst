=====================================
asabaudlink receive lane, datasheet
=====================================

1. Description
==============

asabaudlink receives 2 GBd NRZ from a pluggable optical module and delivers it to the host
logic, with a 1 GBd half-speed mode. It is built in SKY130 at 1.8 V +-5 % from -40 to 125 C.
The equaliser is a two-stage parametric chip-to-module CTLE. The peaking stage sets gDC with its
zero at Fbaud/2.862 and poles near Fbaud/1.8839 and Fbaud, and the shelf sets gDC2 below
Fbaud/40 (reference "Proposed 112G C2M CTLE Coefficients" in Improved C2M/VSR CTLE and COM
analysis of Tracy and Lim channels). Clocking is half rate from a 64-code phase interpolator. Two
StrongARM data slicers sample on the rising edges of clk_e and clk_o, one UI apart, and one
error slicer samples on clk_x, at the even phase, against a threshold from a resistor-ladder
DAC. Each slicer clock has its own driver. That one error slicer, at the data phase, is what a
baud-rate Mueller-Muller CDR needs, so the lane has no edge samplers. A 2:8 deserialiser hands 8
data bits and 4 error bits at 250 MHz to the logic ``rx_logic``, which trains the lane, closes
the timing loop and delivers 16-bit words at 125 MHz.

2. Pins
=======

The top subcircuit ``rx_lane`` has the pins below. Codes are static CMOS levels from the logic.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - padp, padn
     - in
     - differential line input, AC-coupled at the module
   * - iref
     - in
     - 100 uA reference current
   * - pd
     - in
     - power-down of the CTLE tails (1 = idle)
   * - gdc4..gdc0
     - in
     - peaking-stage code, 0 = flat, 31 = strongest
   * - gdc2_2..gdc2_0
     - in
     - shelf code, 0 = flat, 7 = deepest
   * - half
     - in
     - 1 for the 1 GBd mode
   * - dac5..dac0, range
     - in
     - error-slicer threshold, 0 to 300 mV (600 mV with range)
   * - sel15..sel0, si, sq
     - in
     - interpolator cells to the I pair, and I and Q sign
   * - clkip, clkin, clkqp, clkqn
     - in
     - quadrature clocks at half the baud rate, clkq lagging clki by a quarter period, so that a
       higher interpolator code gives a later clock
   * - dout7..dout0
     - out
     - data word, dout0 the earliest bit (an even bit)
   * - eout3..eout0
     - out
     - error bit of dout[2k], 1 above the threshold
   * - clk_div
     - out
     - word clock, a quarter of the clock rate, words launched on its falling edge
   * - vdd, vss
     - supply
     - 1.8 V and ground

3. Blocks
=========

Each block is one hand-written SPICE subcircuit in ``ip/``. The table gives the measured current
or power at the typical corner from the block's own testbench.

.. list-table::
   :header-rows: 1

   * - Block
     - Design
     - Current or power at tt
     - Plan
   * - rx_pad
     - pad metal, wire estimate and the drain junctions of a gate-grounded NMOS and a gate-tied
       PMOS as ESD diodes, 180 fF per leg
     - leakage about 10 pA
     - 180 fF
   * - rx_term
     - 2 x 50 ohm of res_high_po (4 strips of l = 2.2 per leg), centre tap decoupled by
       cap_mim_m3_1, 98.7 / 116.6 / 83.3 ohm at tt / slow / fast
     - none
     - 100 ohm +-20 %
   * - rx_bias
     - iref mirrors to nbias_ctle (gated by pd), nbias_clk and nbias_dac, vcm divider at 0.69 vdd
     - 30 uW
     - 0.3 mW
   * - ctle_peak
     - split-tail degenerated lvt pair, segmented Rs bank and switched Cs, common-mode loop
     - 2.46 mA
     - 2.5 mA
   * - ctle_shelf
     - degenerated pair, Rs bank for gDC2, 7.3 pF shelf capacitors (doubled at half speed),
       common-mode loop
     - 2.41 mA
     - 2.5 mA
   * - slicer_data
     - StrongARM, nfet_01v8 w = 36 l = 0.18 input pair, a w = 18 dummy from each input to the
       opposite drain against kickback, NAND SR latch, 153 / 193 ps clk-to-q at +-5 mV
     - 0.74 to 0.77 pJ a decision
     - sigma <= 3.5 mV
   * - slicer_err
     - StrongARM with an 18 um data pair and a 16.5 um threshold pair on the same tail, about
       25 fF from each threshold net to each input, so that both pairs see the same kicked
       common mode; 222 / 164 / 124 ps clk-to-q at 5 mV at slow / tt / fast
     - 0.55 to 0.60 pJ a decision
     - 5 mV in 250 ps
   * - dac_ladder
     - res_high_po string with a vdd/14 span reference, binary NMOS trees, PMOS followers with
       held outputs, a common-mode loop at 0.714 vdd, range bit; full scale 294 / 310 / 327 mV at
       slow / tt / fast, 0.27 LSB left 8 ns after a full-scale step at slow
     - 0.39 mW (0.46 mW at fast in range 1)
     - 0.4 mW, 1/2 LSB in 8 ns
   * - pi
     - quadrature buffers with slew control, 16 cells of 50 uA with their own I and Q pairs
     - 1.09 mA
     - 2 mA
   * - clkbuf
     - interpolator outputs AC-coupled into two preamplifiers (the second limiting), a second
       coupling to first inverters biased at a replica trip point, two inverter chains with
       keepers, one pd-gated NOR driver for each slicer clock, a dummy driver and load on the
       odd phase, ungated deserialiser drivers
     - 3.82 mW with the slicers and deserialiser at tt (extracted)
     - 3 mW (plan)
   * - deser
     - 28 transmission-gate flip-flops, Johnson divide-by-4 on clkb, words launched on the
       falling edge of clk_div
     - 0.72 mW
     - 1.5 mW

4. Logic
========

``rx_logic`` is synthesisable SystemVerilog in the clk_div domain (``rtl/``, one module a file).
It captures each word on the rising edge of clk_div, votes Mueller-Muller on the even bits
decided 1, and moves the interpolator code through a second-order loop with a fractional phase
register, 2 cycles from a word to a new code. The error slicer serves dLev and the votes, and in
slots of 35 cycles, of which the first 3 words are discarded, the signal detect and the binary
threshold search of the eye monitor. A sequencer releases pd, waits t_wake, detects the signal,
searches the CTLE codes coarse to fine with an eye search at each pair, relocks at the best pair
and runs the PRBS7 check, each step with a time-out. The gearbox delivers word[15:0] and
word_valid on the falling edge of word_clk (125 MHz). Reset is asserted asynchronously and
released after two clk_div edges, and it sets every output without a clock.

The host port is registered. A write (reg_write with reg_addr and reg_wdata) acts at the clk_div
edge after the one that captures it, and reg_rdata is valid two cycles after reg_addr and shows
the register as it stood one cycle earlier. The host registers are listed below. The sequencer
states, the loop gains and the parameters are described with the logic in ``rtl/``.

.. list-table::
   :header-rows: 1

   * - Address
     - Register
     - Fields
   * - 0x0
     - CONTROL (rw)
     - [0] train (a 0 to 1 write starts training), [1] half, [2] idle, [3] prbs_clear
   * - 0x1
     - STATUS
     - [3:0] state, [4] trained, [5] failed, [8:6] cause (1 no_signal, 2 no_lock, 3 no_eye,
       4 prbs), [9] PRBS inverted, [10] word_valid, [11] DAC range
   * - 0x2
     - CTLE
     - [4:0] gDC code, [7:5] gDC2 code
   * - 0x3
     - DLEV
     - [5:0] dLev code, [6] range
   * - 0x4
     - PHASE
     - [5:0] interpolator code, [15:8] phase fraction
   * - 0x5
     - EYE
     - [5:0] inner eye height of the last search in DAC codes, [6] range
   * - 0x6
     - PRBS_ERRORS
     - saturating PRBS7 error count
   * - 0x7, 0x8
     - TRAIN_CYCLES
     - clk_div cycles of the last training, low and high halves
   * - 0x9
     - FREQ
     - frequency register, signed

The logic bench runs the RTL in Icarus through cocotb around the word-level sample model with
nominal parameters (the reference CTLE, an ideal interpolator and ladder, budget offsets and
noise). Its lock and jitter cases run again on the slow and fast parameter sets in
``benches/logic/``, which ``make logic-parameters`` writes from the model bench's block
simulations at those corners, with 0.01 UI RMS of random jitter. The table below gives its cases
as the clean-clone CI run on 6e9b595 reported them (model, RTL).

.. list-table::
   :header-rows: 1

   * - Case
     - Result
   * - lock with preset A, preset B, nominal, slow and fast sets
     - trained, eye register within 1 code of the model's inner eye
   * - no transitions, offsets positive and negative
     - failed with no_signal
   * - calibration that cannot succeed (no eye at any pair)
     - failed with no_eye
   * - data stuck at zero
     - failed with no_signal
   * - error bit stuck at 1
     - failed, never trained
   * - scan with the ladder at its 8 ns budget
     - no kept word sampled before the threshold settled, over 22 searches
   * - PRBS7 positions seen by each scan step
     - 127 of 127
   * - training at +300 ppm
     - trained, frequency register -9.8 on average while tracking (-9.83 expected, 30 % allowed)
   * - half speed
     - trained, slew 1.79e6 UI/s
   * - idle exit
     - word_valid again 387 cycles (1.55 us) after leaving idle, no PRBS error after it
   * - loop error, both jitter tones, full rate, nominal, slow and fast sets
     - 0.322, 0.278 and 0.324 UIpp (budget 0.37), no PRBS error, 2 cycles from word to lines
   * - loop error, both jitter tones, half speed, nominal, slow and fast sets
     - 0.379, 0.404 and 0.554 UIpp, not met (budget 0.37), 12, 0 and 53 PRBS7 prediction errors
   * - reset with clk_div stopped low and high
     - 0 unknown outputs

The kit's stock OpenROAD flow (sky130hd, ``CORNERS = slow fast``, 40 % utilisation) places and
routes the logic in the ``flow`` bench, and each of the three Liberty corners is then timed in its
own session on parasitics extracted at its RC corner, with a 5 % derate early and late. The table
below gives the figures of the clean-clone CI run on 6e9b595 (routed netlist).

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - cells after synthesis, placed
     - 3,308, 4,125
   * - core area
     - 76,202 um2
   * - routing and antenna violations
     - 0, 0
   * - setup slack at ss_n40C_1v60, ss_100C_1v60, ff_n40C_1v95
     - -0.959 ns (108 endpoints), -0.407 ns (54), +0.639 ns, not met at 4 ns
   * - hold slack at the same corners
     - +0.125 ns, +0.173 ns, +0.114 ns
   * - the phase register's one-cycle recurrence, setup slack at the same corners
     - -0.839 ns, -0.291 ns, +2.613 ns
   * - power at tt_025C_1v80 and 250 MHz, every net but the clocks at 0.2 activity
     - 18.5 mW (6.8 mW clock tree, 7.5 mW flip-flops), 9.2 pJ/bit at 2 GBd
   * - flow time
     - 541 s of wall time and 890 CPU-s on 2 threads

The logic's energy per bit stands beside the analog and deserialiser figure of section 5 and is
not part of it.

5. Performance
==============

The figures below name the run that made them. "Schematic" means transistors from the SPICE
subcircuits with junction areas and estimated wire loads. pi and clkbuf are always simulated from
the netlists extracted from their layout (capacitance only), so every transistor figure of the
lane carries them extracted. The lane's rows down to the model's sample placement and the rows of
the estimated BER and the statistical eye come from the ``signoff run`` of the clean-clone
``.ci/run`` on f2edc9e, whose lane figures equal those of the run on 6e9b595. The other rows from
the kickback on were recorded from earlier clean-clone runs of the same benches.

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - slow
     - fast
     - Limit
     - Source and run
   * - PRBS7 bit errors at 2 GBd, preset B
     - 0 of 272
     - 0 of 272
     - 0 of 272
     - 0
     - schematic and extracted pi and clkbuf, lane bench
   * - Eye height at the slicer inputs
     - 302 mV
     - 328 mV
     - 249 mV
     - 80 mV at slow
     - schematic and extracted pi and clkbuf, lane bench
   * - Eye width at the slicer inputs
     - 0.86 UI
     - 0.84 UI
     - 0.84 UI
     - 0.35 UI at slow
     - schematic and extracted pi and clkbuf, lane bench
   * - Eye width at +-30 mV
     - 0.72 UI
     - 0.72 UI
     - 0.70 UI
     - (plan 0.61 UI)
     - schematic and extracted pi and clkbuf, lane bench
   * - Energy per bit
     - 8.9 pJ
     - 8.2 pJ
     - 9.6 pJ
     - 20 pJ at tt
     - schematic and extracted pi and clkbuf, lane bench
   * - Codes from the logic (gDC, gDC2, DAC, interpolator)
     - 9, 3, 40, 3
     - 9, 0, 54, 59
     - 12, 0, 30, 42
     - 
     - model and RTL, lane bench
   * - Mueller-Muller votes early / late at those codes
     - 31 / 2
     - 19 / 14
     - 24 / 11
     - 
     - schematic and extracted pi and clkbuf, lane bench
   * - Error bits high among even samples of a 1
     - 34.8 %
     - 19.7 %
     - 21.1 %
     - 20 to 80 %
     - schematic and extracted pi and clkbuf, lane bench
   * - Error bits at odds at the error slicer's decision instant
     - 0 of 112
     - 0 of 115
     - 0 of 95
     - 0
     - schematic and extracted pi and clkbuf, lane bench
   * - Error slicer's decision instant after its clock's mid-crossing, threshold there
     - 12 ps, 183.4 mV
     - 26 ps, 222.0 mV
     - 10 ps, 146.2 mV
     - 
     - schematic and extracted pi and clkbuf, lane bench (threshold deck at the lane's code)
   * - Model's eye against the lane's, worse of height and width
     - 11.1 %
     - 19.4 %
     - 7.0 %
     - 20 %
     - model that trained the logic, and schematic and extracted pi and clkbuf, lane bench
   * - Model's eye height at the lane's codes
     - 335 mV
     - 392 mV
     - 266 mV
     - 
     - model, lane bench
   * - Model's sample against the lane's, from the eye centre
     - +0.047 UI
     - +0.063 UI
     - +0.023 UI
     - (plan about 1/16 UI)
     - model and schematic and extracted pi and clkbuf, lane bench
   * - Kickback at the decision instant, slow ramp
     - 4.9 mV
     - 8.1 mV
     - 8.9 mV
     - 10 mV
     - schematic and extracted pi and clkbuf, kickback ramp runs of the model bench
   * - Kickback line of PRBS7 at the decision instant, compression and offset
     - 6.3 %, -0.0 mV
     - 3.3 %, -0.5 mV
     - 5.4 %, +0.1 mV
     - 
     - schematic and extracted pi and clkbuf, kickback runs of the model bench
   * - Termination, DC
     - 98.7 ohm
     - 116.6 ohm
     - 83.3 ohm
     - 100 ohm +-20 %
     - schematic, model bench
   * - Data and error slicer offset sigma, 10 samples
     - 2.65 / 5.77 mV
     - 2.82 / 6.31 mV
     - 2.59 / 5.92 mV
     - 
     - schematic with fixed-seed mismatch, model bench
   * - Estimated BER, log10, worst case
     - -12.8
     - -15.6
     - -15.5
     - -12
     - model, model bench
   * - Estimated BER, log10, preset A, worst of eight seeds trained with the assumed jitter and
       offsets
     - -6.10
     - -12.23
     - -7.33
     - -12 (project row at tt, pending)
     - model, model bench at tt, ``make ber-seeds`` at slow and fast
   * - Statistical eye of preset B with both tones at 1e-12, at the held phase
     - 116 mV, 0.36 UI
     - 20 mV, 0.32 UI
     - 81 mV, 0.38 UI
     - 
     - model, model bench
   * - Estimated BER at half speed, log10, worst case
     - 0
     - 0
     - 0
     - -12
     - model, model bench
   * - Error-free data after leaving idle
     - 1.55 us
     - 1.55 us
     - 1.55 us
     - 2 us
     - model, model bench
   * - Frequency offset tracked (one training at the row's offset)
     - 300 ppm
     - 300 ppm
     - 300 ppm
     - 300 ppm (stretch)
     - model and RTL, model bench
   * - CTLE boost at 1 GHz, strongest codes
     - not run
     - 17.9 dB
     - not run
     - 10 dB at slow
     - schematic, ctle bench
   * - Half-speed boost against full rate, worst pair
     - not run
     - 0.26 dB
     - not run
     - 1.5 dB at slow
     - schematic, ctle bench
   * - Interpolator INL, 2 GBd / 1 GBd
     - 0.80 / 1.01 LSB
     - 0.85 / 0.86 LSB
     - 0.95 / 1.24 LSB
     - 4 LSB after extraction
     - extracted pi and clkbuf, pi bench at 2 GBd and model bench at 1 GBd
   * - Interpolator smallest step, 2 GBd / 1 GBd
     - 0.57 / 0.55 LSB
     - 0.55 / 0.60 LSB
     - 0.58 / 0.56 LSB
     - 0.05 LSB after extraction
     - extracted pi and clkbuf, pi bench at 2 GBd and model bench at 1 GBd
   * - Even-to-odd clock spacing against 1 UI, 2 GBd / 1 GBd
     - 2.18 / 1.96 ps
     - 2.91 / 2.27 ps
     - 1.49 / 1.21 ps
     - 5 / 10 ps
     - extracted pi and clkbuf, pi bench at 2 GBd and model bench at 1 GBd
   * - Error clock against even clock, 2 GBd / 1 GBd
     - 0.23 / 0.08 ps
     - 0.67 / 0.10 ps
     - 0.17 / 0.15 ps
     - 5 / 10 ps
     - extracted pi and clkbuf, pi bench at 2 GBd and model bench at 1 GBd
   * - Slicer clock 20-80 % rise at the pins, median of the code sweep
     - 100 ps
     - 116 ps
     - 85 ps
     - 
     - extracted pi and clkbuf, pi bench
   * - clkbuf power, 2 GBd / 1 GBd
     - 3.82 / 2.49 mW
     - 3.55 / 2.30 mW
     - 4.34 / 2.90 mW
     - (plan 3 mW, missed at 2 GBd)
     - extracted pi and clkbuf, pi bench at 2 GBd and model bench at 1 GBd
   * - Effective threshold gain, measured codes
     - 0.91 to 0.99
     - 0.88 to 0.93
     - 1.01 to 1.09
     - 0.8 to 1.2
     - schematic, threshold bench
   * - Threshold pair against data pair common mode
     - 15.2 mV
     - 26.1 mV
     - 17.6 mV
     - 30 mV
     - schematic, threshold bench
   * - Ripple on vthp - vthn
     - 0.46 LSB
     - 0.31 LSB
     - 0.71 LSB
     - 1 LSB
     - schematic, threshold bench
   * - Data slicer offset, mean +- 3 sigma of 20 samples
     - 6.3 mV
     - not run
     - not run
     - 15 mV
     - schematic, slicer bench with fixed-seed mismatch

The lane figures come from 320 PRBS7 bits of which the first 60 and the deserialiser latency are
not compared, so a run proves no low error rate. The lane runs at the codes that the logic found
when it trained on the model at the same corner with preset B and no jitter. The error slicer
weighs its input over a window that reaches past its clock edge, so the lane measures, at its own
DAC code and beside its transient, the instant after the clock's mid-crossing at which one
threshold separates the decisions of a held, a rising and a falling input in the threshold deck,
and the threshold there, and compares every clear error bit with the slicer input at that instant.
Of the even samples decided 1, 34.8, 19.7 and 21.1 % gave a high error bit
at tt, slow and fast, so at slow the dLev that the logic found on the model lies above more than
80 % of the lane's samples of a 1 (see the note on the slicer kickback and its neutralisers).

The model that trained the logic has its eye within 11.1, 19.4 and 7.0 %
of the transistors' at tt, slow and fast. Its front end is the AC response of pads, termination
and both CTLE stages with the slicers in reset, scaled by the receiver's own input impedance on
the channel and by the line that the model bench's kickback runs fit through the slicers' disturbance of a
PRBS7 pattern at their decision instants (0.074, 0.057 and 0.055 of
compression). The clocked slicers load the shelf's output more heavily than in reset, which a slow
ramp does not show: on the ramp the disturbance at the decision instant is only
6.7, 5.9 and 3.9 mV. The eye at tt below is the lane's own.

.. image:: eye_lane_tt.png

The model estimates BER on the statistical eye of each data slicer at its own phase, with 0.01 UI
RMS random jitter with Gaussian tails down to a BER of 1e-300, 0.02 UI dual-Dirac jitter, the
loop's tracking error from the logic's own run under the sinusoidal tones, the slicers' offsets at
3 sigma of a 10-sample fixed-seed Monte Carlo at the corner (sigma
2.65, 2.82 and 2.59 mV for the data slicers) and the noise of ``.noise``
(0.91, 1.07 and 0.76 mV RMS). The estimate is an estimate. At half speed the
Mueller-Muller zero lies 0.11 to 0.26 UI late of the eye centre (both presets leave a first
precursor of about -50 mV at 1 GBd), the loop slips cycles under the 500 kHz tone on the
transistor parameters, training fails its PRBS check in 8 of 18 runs and the estimate counts as
BER 1 (see the note on the half-speed BER estimate).

For the worst-case row the logic trains and tracks on samples that carry the noise and one
fixed-seed draw of the slicer offsets (0.3 to 0.8 sigma) but no random or dual-Dirac jitter, and
the tracking error comes from 2,500 cycles. For the seeded row the training and tracking runs
carry the assumed jitter and offsets: 0.01 UI RMS random and 0.02 UI dual-Dirac jitter on every
sample, both data slicers at +3 sigma and the error slicer at an offset drawn from its own sigma,
under eight seeds, each tracked for 125,000 cycles (1e6 bits) under both tones. With preset A
the Mueller-Muller zero lies 0.12 to 0.17 UI late of the centre of the 1e-12 eye, and over that
window the loop's late excursions (0.19 to 0.24 UI after the lock) pass its late edge, so preset
A reads -6.10 at tt, -12.23 at slow and -7.33 at fast. Preset B reads -21.4, -36.9 and -21.1
there (``make ber-seeds``). The row is not met, and its attempts are in the note on the BER
estimate with the estimate's own jitter and offsets on the samples.

The plot below shows the statistical eye of preset B at tt with both tones.

.. image:: stateye_tt.png

The logic's training of preset B on the model at tt is shown below: the coarse and fine gDC
search, the gDC2 search, the threshold searches between dLev slots, the relock at the best pair
and the tracking after word_valid (dotted line), then idle and its exit.

.. image:: training_tt.png

6. Layout
=========

The interpolator and the clock buffer are the lane's one drawn layout. ``layout/clock_path.py``
draws both from its own device, tap, resistor and capacitor primitives with gdstk, and ``make
layout`` writes their GDS into ``build/gds`` (generated in CI, never committed). Magic's full
rules and the kit's KLayout deck find no violation, netgen matches each layout to its schematic,
and the capacitance-only extraction is the netlist that every bench simulates.

.. list-table::
   :header-rows: 1

   * - Block
     - Size
     - Area
     - Devices (schematic)
     - Wiring capacitance
   * - pi
     - 93.8 x 62.5 um
     - 5860.9 um2
     - 188
     - 511.9 fF
   * - clkbuf
     - 58.2 x 81.3 um
     - 4734.3 um2
     - 71
     - 356.8 fF

The interpolator's sixteen unit cells stand in two rows of eight facing a six-track channel that
carries bip, bin, bqp, bqn, outp and outn. Cells 2k and 2k+1 lie point-symmetric about the
array's centre, so every run of codes from either end has its I and Q devices centred there.
Every other column is mirrored and swaps its output strips, so that outp and outn see the same
junction and wire load. The two quadrature buffers are one cell, mirrored about the channel, with
their slew capacitors in a row beside them. The clock buffer is drawn as two mirrored halves, from
the AC coupling and the two preamplifiers up through the inverter chain, with the trip-point
replica and its capacitor on the axis and the tails split across the halves. The slicer clock
drivers stand symmetric about the axis (clk_e and clk_o outside, clk_x and the dummy inside), and
b3p and b3n each split at the midpoint between their two drivers. A vss guard ring surrounds each
block, and vss is the only net that taps the substrate.

.. image:: layout_pi.png

.. image:: layout_clkbuf.png

The extraction gives the clock nets the wiring capacitance below, which replaces the former
estimates.

.. list-table::
   :header-rows: 1

   * - Net
     - Extracted
     - Former estimate
   * - bip, bin, bqp, bqn
     - about 50 fF each
     - 15 fF
   * - outp, outn
     - 41.1, 41.0 fF
     - 15 fF
   * - b3p, b3n
     - 18.4, 18.6 fF
     - 8 fF
   * - clk_e, clk_x, clk_o, clk_y (dummy)
     - 5.2, 5.1, 5.2, 9.0 fF
     - none inside the block

The table below compares the interpolator bench on the schematics (no wire estimates) with the
same bench on the extracted blocks alone, the configuration ``asabaudlink_clock``, whose bias is
rx_bias's reference diode and whose clocks drive the slicers' and deserialiser's clock-pin
devices. Each entry gives 2 GBd, then 1 GBd. The schematic column comes from ``signoff sim
signoff/asabaudlink.toml pi --schematic``, the extracted one from ``signoff sim
signoff/asabaudlink_clock.toml pi``, both run once outside CI on the committed sources; the
lane's own pi bench on the extracted netlists is in section 5.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt schematic
     - tt extracted
     - slow schematic
     - slow extracted
     - fast schematic
     - fast extracted
   * - INL (LSB)
     - 0.87 / 1.13
     - 0.79 / 1.02
     - 0.72 / 0.95
     - 0.84 / 0.86
     - 1.03 / 1.38
     - 0.94 / 1.24
   * - Smallest step (LSB)
     - 0.51 / 0.57
     - 0.63 / 0.58
     - 0.65 / 0.62
     - 0.55 / 0.65
     - 0.54 / 0.55
     - 0.63 / 0.55
   * - Even-to-odd spacing error (ps)
     - 2.05 / 2.15
     - 2.15 / 1.82
     - 1.98 / 2.38
     - 2.79 / 2.23
     - 1.86 / 0.97
     - 1.50 / 1.19
   * - Error clock against even clock (ps)
     - 0.19 / 0.10
     - 0.02 / 0.02
     - 0.45 / 0.09
     - 0.02 / 0.02
     - 0.17 / 0.16
     - 0.01 / 0.01

Under mismatch the spacing is the weak figure. The clock bench (``benches/clock.sp``) drives
clkbuf through pi at code 8 with the slicer, dummy and deserialiser loads, and over 20
fixed-seed samples at tt it gave a mean of 0.53 ps and a sigma of 6.53 ps, so mean +- 3 sigma
spans -19.1 to 20.1 ps against +-5 ps (row ``clock_spacing_mismatch``, open). The former
converter gave a sigma of 74.5 ps in the same bench. These figures come from ``signoff sim
signoff/asabaudlink.toml clock --corner tt --samples 20`` with the extracted pi and the
clkbuf schematic; the note on clkbuf even-to-odd spacing under mismatch holds the attempts. The
first inverters carry about 91 % of that variance. Biasing each first inverter from its own output
gave -7.2 to 6.7 ps in a copy of the schematic, still outside the row, and was not drawn.

7. Test conditions
==================

The channel is the project's own scikit-rf RLGC model of a host trace (1.15 m stripline, Dk 4.0,
loss tangent 0.025), a long barrel via with its stub, and a connector, with 180 fF of pad and ESD
at each end. Its loss between 50 ohm ports is 8.8 dB at 500 MHz, 14.0 dB at 1 GHz and 23.0 dB at
2 GHz. No compliance with any standard is claimed. The bench module transmitter has 50 ohm per
leg, 800 mVppd into a matched 100 ohm load at low frequency, 100 ps 20-80 % edges, a 180 fF pad,
100 nF AC coupling on the module side, and FFE presets A [0.04, -0.2, 0.72, -0.04] and
B [0.02, -0.14, 0.76, -0.08] on the taps c(-2), c(-1), c(0), c(+1). The quadrature clocks come
through 50 ohm with 50 ps 20-80 % edges.
The block decks of the model bench that clock slicers on their own (effective thresholds,
apertures, offsets) drive the slicer clocks through 100 ohm with a linear edge whose 20-80 % time
at the pins is the one the pi bench measures at the corner. The data slicers' aperture is taken at
a zero crossing and the error slicer's at a 0.22 V threshold, near the dLev the lane trains to.
The threshold bench and the slicer offset row on their own use the tt edge, 97 ps. The kickback
runs clock the slicers through the interpolator and clkbuf from the bench's quadrature clocks.

.. image:: channel_loss.png

Every bench, both configurations and every planted-fault copy share one worker budget of as many
slots as the machine has cores, so no more ngspice runs or logic simulations go at once, and the
flow holds 2 of them. The clean-clone ``.ci/run`` on f2edc9e took 1,175 s of wall time and
7,586 CPU-s on 8 cores, had at most 8 ngspice runs at once in 4,523 samples of ``/proc``, and
ended in SIGNOFF OPEN for the lane's configuration and SIGNOFF PASS for the drawn clock path. The
table below gives each bench's CPU seconds in that run, summed over its corners and samples. The
model bench's eight seeded trainings at tt add about 430 CPU-s. This is within the plan's 30
minutes and 9,000 CPU-s on that machine (8 vCPUs, reported as AMD EPYC), but the clean-clone run
on a109431, with the same figures and codes and no seeded trainings, took 1,480 s and 9,499 CPU-s
on a machine of the same kind. On the machine of the earlier runs the benches without the flow took 16,104 to 16,645 CPU-s and
2,429 s or more, so the budget still has to be met there (``ci-budget`` in section 9).

.. list-table::
   :header-rows: 1
   :widths: 30 40 10 20

   * - Bench
     - Runs
     - Count
     - CPU-s
   * - model
     - tt, slow, fast
     - 3
     - 2,618
   * - lane
     - tt, slow, fast
     - 3
     - 2,551
   * - flow
     - no corner
     - 1
     - 904
   * - clock
     - tt, mismatch samples
     - 20
     - 201
   * - pi
     - tt, slow, fast
     - 3
     - 197
   * - pi of the drawn clock path
     - tt, slow, fast
     - 3
     - 148
   * - logic
     - no corner
     - 1
     - 134
   * - threshold
     - tt, slow, fast
     - 3
     - 123
   * - restart
     - tt, slow, fast
     - 3
     - 88
   * - slicer
     - tt, mismatch samples
     - 20
     - 73
   * - ctle
     - slow
     - 1
     - 56
   * - planted faults (pi, restart, logic)
     - copies of the project
     - 7
     - 359

8. Crossed corners
==================

Every block's shortest bench was run once outside CI at the crossings that the supply and
temperature ranges allow (``make crossed``). ss_cold is ss at 1.71 V and -40 C with R and C
high, ff_hot is ff at 1.71 V and 125 C with R and C low, and ss_rc_low and ff_rc_high put the
passives against the transistors at the slow and fast corners' supply and temperature. The table
below gives the figures of the schematic, in the order ss_cold, ff_hot, ss_rc_low, ff_rc_high.

.. list-table::
   :header-rows: 1

   * - Figure
     - Values
     - Limit or budget
   * - rx_term differential resistance
     - 109 / 88.6 / 88.2 / 110 ohm
     - 100 ohm +-20 %
   * - CTLE boost at 1 GHz, strongest codes
     - 21.2 / 19.0 / 18.6 / 21.6 dB
     - 10 dB
   * - half-speed boost against full rate, worst pair
     - 0.93 / 0.38 / 0.65 / 0.59 dB
     - 1.5 dB
   * - CTLE gain at 1 GHz, strongest codes
     - 9.68 / 5.64 / 7.28 / 7.66 dB
     - 6 dB (budget), missed at ff_hot
   * - data slicer offset, mean +- 3 sigma of 20 samples
     - -5.5 to 6.1 / -5.8 to 6.4 / -5.7 to 6.3 / -5.7 to 6.3 mV
     - +-15 mV
   * - error slicer clk-to-q at 5 mV, rise / fall
     - 187/218, 131/161, 181/222, 103/123 ps
     - 250 ps
   * - ladder error 8 ns after a 0 to 63 step
     - -0.03 / 0.31 / 0.51 / 0.04 LSB
     - 1/2 LSB (budget), missed at ss_rc_low
   * - interpolator INL
     - 1.47 (0.88) / 0.81 / 1.27 / 0.53 LSB
     - 4 LSB
   * - interpolator smallest step
     - 0.164 (0.475) / 0.584 / 0.361 / 0.594 LSB
     - 0.05 LSB
   * - even-to-odd clock spacing against 1 UI
     - 7.58 (4.33) / 2.33 / 3.63 / 1.73 ps
     - 5 ps (budget)
   * - deserialiser bit errors, full and half rate
     - 0 of 144 at every corner
     - 0

No block stopped working and every row of the specification held. The figures in brackets at
ss_cold come from the interpolator bench on the extracted pi and the rebuilt clkbuf, run once
outside CI with the command in the note on the crossed corners; the rebuilt converter meets the
spacing budget there. The two other budget misses stand in the pending list. The transistor lane was not run at the crossed corners. These runs were made
before the data slicers got their neutralising dummies and the error slicer its wider threshold
pair, and were not repeated since.

9. Open items
=============

Every row of the specification that is not yet met or built is listed in ``signoff/pending``.
These include the loop error and the BER at half speed under both jitter tones, the BER of
preset A with the estimate's own jitter and offsets on the samples, the clock
spacing under mismatch, the logic's OpenROAD flow, the transistor idle-exit run, the budget
misses of the crossed corners and the CI budget.
