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
StrongARM data slicers sample on the rising edges of clk and clkb, and one error slicer samples
on clk against a threshold from a resistor-ladder DAC. That one error slicer, at the data phase,
is what a baud-rate Mueller-Muller CDR needs, so the lane has no edge samplers. A 2:8
deserialiser hands 8 data bits and 4 error bits to the logic at 250 MHz.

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
     - quadrature clocks at half the baud rate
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
     - StrongARM, nfet_01v8 w = 36 l = 0.18 input pair, NAND SR latch, 147 / 188 ps clk-to-q at
       +-5 mV
     - 0.55 to 0.60 pJ a decision
     - sigma <= 3.5 mV
   * - slicer_err
     - StrongARM with a threshold pair on the same tail
     - 0.55 to 0.60 pJ a decision
     - 5 mV in 250 ps
   * - dac_ladder
     - 127-segment res_high_po string, two binary NMOS trees, PMOS followers, range bit
     - 0.39 to 0.42 mW
     - 0.4 mW, 2 ns settling (not met)
   * - pi
     - quadrature buffers with slew control, 16 cells of 50 uA with their own I and Q pairs
     - 1.09 mA
     - 2 mA
   * - clkbuf
     - differential preamplifier, AC-coupled CML-to-CMOS converter, two inverter chains with
       keepers
     - 1.2 mW (50 fF loads), 1.5 mW with the slicers and deserialiser
     - 3 mW
   * - deser
     - 28 transmission-gate flip-flops, Johnson divide-by-4 on clkb, words launched on the
       falling edge of clk_div
     - 0.72 mW
     - 1.5 mW

4. Performance
==============

The figures below name the run that made them. "Schematic" means transistors from the SPICE
subcircuits with junction areas and estimated wire loads. Nothing is from an extracted layout yet.

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - slow
     - fast
     - Limit
     - Source and run
   * - PRBS7 bit errors at 2 GBd, preset B
     - 0 of 312
     - 0 of 312
     - 0 of 304
     - 0
     - schematic, lane bench of ``signoff run``
   * - Eye height at the slicer inputs
     - 330 mV
     - 367 mV
     - 227 mV
     - 80 mV at slow
     - schematic, lane bench
   * - Eye width at the slicer inputs
     - 0.83 UI
     - 0.86 UI
     - 0.83 UI
     - 0.35 UI at slow
     - schematic, lane bench
   * - Eye width at +-30 mV
     - 0.77 UI
     - 0.77 UI
     - 0.75 UI
     - (plan 0.53 UI)
     - schematic, lane bench
   * - Energy per bit
     - 7.6 pJ
     - 7.0 pJ
     - 8.1 pJ
     - 20 pJ at tt
     - schematic, lane bench
   * - CTLE boost at 1 GHz, strongest codes
     - 20.8 dB
     - 19.4 dB
     - 20.2 dB
     - 10 dB at slow
     - schematic, ctle bench
   * - Half-speed boost against full rate, worst pair
     - 0.62 dB
     - 1.04 dB
     - 0.41 dB
     - 1.5 dB at slow
     - schematic, ctle bench
   * - CTLE gain at 1 GHz, every pair
     - 7.5 to 8.1 dB
     - 8.0 to 8.6 dB
     - 6.6 to 7.4 dB
     - (plan 6 dB or more)
     - schematic, ctle bench
   * - Interpolator INL
     - 0.75 LSB
     - 0.82 LSB
     - 0.74 LSB
     - 4 LSB after extraction
     - schematic, pi bench
   * - Interpolator smallest step
     - 0.55 LSB
     - 0.53 LSB
     - 0.57 LSB
     - 0.05 LSB after extraction
     - schematic, pi bench
   * - Data slicer offset, mean +- 3 sigma of 20 samples
     - 6.2 mV
     - not run
     - not run
     - 15 mV
     - schematic, slicer bench with fixed-seed mismatch

The figures come from one ``signoff run`` in ``.ci/run`` on a clean clone. The lane figures
come from 360 PRBS7 bits of which the first 60 and the deserialiser latency are not compared, so
a run proves no low error rate. The interpolator bench loads clk and clkb with the slicers, and
clkb rises 32 to 40 ps early against clk at every corner, because clk carries two slicers. At the
model's interpolator code the lane gives 10 early and 29 late Mueller-Muller votes at tt, and 28
of 149 error bits disagree with the sampled input against the threshold. Both stand in the
pending list.

.. image:: eye_lane_tt.png

5. Test conditions
==================

The channel is the project's own scikit-rf RLGC model of a host trace (1.15 m stripline, Dk 4.0,
loss tangent 0.025), a long barrel via with its stub, and a connector, with 180 fF of pad and ESD
at each end. Its loss between 50 ohm ports is 8.8 dB at 500 MHz, 14.0 dB at 1 GHz and 23.0 dB at
2 GHz. No compliance with any standard is claimed. The bench module transmitter has 50 ohm per
leg, 800 mVppd into a matched 100 ohm load at low frequency, 100 ps 20-80 % edges, a 180 fF pad,
100 nF AC coupling on the module side, and FFE presets A [0.04, -0.2, 0.72, -0.04] and
B [0.02, -0.14, 0.76, -0.08] on the taps c(-2), c(-1), c(0), c(+1). The quadrature clocks come
through 50 ohm with 50 ps 20-80 % edges.

.. image:: channel_loss.png

6. Open items
=============

Every row of the specification that is not yet met or built is listed in ``signoff/pending``.
These include the logic, the model bench with its statistical eye and BER estimate, the layout
of the interpolator and clock buffer, the corners of the lane and the planted faults.
