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

BLOCK_TABLE

4. Performance
==============

The figures below name the run that made them. "Schematic" means transistors from the SPICE
subcircuits with junction areas and estimated wire loads. Nothing is from an extracted layout yet.

PERFORMANCE_TABLE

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
