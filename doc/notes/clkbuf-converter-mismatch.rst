clkbuf even-to-odd spacing under mismatch
=========================================

1. Cause
--------

The even slicer clock follows one edge of the interpolator's differential output and the odd slicer
clock follows the other, so every offset or delay mismatch between the two single-ended paths of
clkbuf moves the even-to-odd spacing. The first converter had a gain-of-two preamplifier, AC
coupling to a replica bias, and first inverters of 0.5/0.15 µm (n) and 1/0.15 µm (p) with m=2. The
clock bench with 20 fixed-seed mismatch samples at tt gave a spacing sigma of 74.5 ps, and in one
sample clk_o never switched at all (clkbuf power fell to 2.10 mW from about 2.7 mW).

Each stage's crossings were measured in 20 samples of a copy of the bench with the interpolator's
schematic, where the spacing sigma was 57.6 ps. Three sources were found.

- The interpolator's differential offset (14.5 mV sigma at its outputs) passed the limiting
  preamplifier as duty-cycle error, which the AC coupling behind it removed only in part.
- The first inverters added about 35 ps sigma between their inputs (1.3 mV/ps) and b1.
- The second inverters, small against their cross-coupled keepers, added 10 to 13 ps.

First inverters of 4/0.5 and 8/0.5 µm were tried and made b1 take about 390 ps to cross, so their
delay mismatch replaced the trip-point mismatch that they removed. Short, wide devices were kept.

Doubling the first and second inverters with m=2 left every sample within about 2 ps of its
former value, because the kit draws one mismatch per device instance. Only a wider or longer
device lowers the mismatch that the samples see, so widths were doubled instead.

2. Change
---------

The interpolator's outputs are now AC-coupled to a first preamplifier, which is biased from their
own centre tap, and a second, limiting preamplifier follows through a second coupling. The first
inverters and the later stages are widened. The slope at the first inverters rose from 1.3 to
2.1 mV/ps at code 8. The new and changed devices are listed in the table below.

.. list-table::
   :header-rows: 1

   * - Devices
     - Function
     - Size
   * - XCip, XCin
     - input coupling
     - cap_mim_m3_1 7 × 7 µm (100 fF)
   * - XRgp, XRgn
     - input bias to icm
     - res_high_po_0p35 l = 10 µm (10 kΩ)
   * - XRcp, XRcn
     - centre tap of inp and inn
     - res_high_po_0p35 l = 51 µm (50 kΩ)
   * - XCicm
     - icm decoupling
     - cap_mim_m3_1 5 × 5 µm
   * - XChp, XChn
     - interstage coupling
     - cap_mim_m3_1 7 × 7 µm (100 fF)
   * - XRhp, XRhn
     - interstage bias to icm
     - res_high_po_0p35 l = 10 µm (10 kΩ)
   * - XMbp, XMbn
     - second preamplifier pair
     - nfet_01v8_lvt 16/0.25 µm
   * - XMqt
     - second preamplifier tail, 300 µA
     - nfet_01v8 4/1 µm, m = 6
   * - XRqp, XRqn
     - second preamplifier loads
     - res_high_po_1p41 l = 8.4 µm (2.2 kΩ)
   * - XMrp, XMrn
     - trip-point replica
     - pfet 4/0.15 µm, nfet 2/0.15 µm (was 1 and 0.5)
   * - XCvm
     - replica decoupling
     - cap_mim_m3_1 10 × 10 µm (was 5 × 5)
   * - XCcp, XCcn
     - coupling to the first inverters
     - cap_mim_m3_1 10 × 10 µm (200 fF, was 100 fF)
   * - XRbp, XRbn
     - bias to the replica
     - res_high_po_0p35 l = 5 µm (5 kΩ, was 20 kΩ)
   * - XM1pp to XM1nn
     - first inverters
     - pfet 8/0.15 µm, nfet 4/0.15 µm (was 1 and 0.5, m = 2)
   * - XM2pp to XM2nn
     - second inverters
     - pfet 8/0.15 µm, nfet 4/0.15 µm (was 2 and 1)
   * - XK2pp to XK2nn
     - first keepers
     - pfet 2/0.15 µm, nfet 1/0.15 µm (was 1 and 0.5)

The first preamplifier, the third inverters, the second keepers and all drivers are unchanged. The
three couplings settle to within 0.1 ps of spacing in 18 clock periods from a balanced start.

3. Results
----------

The clock bench drives clkbuf through pi at code 8 with the slicer, dummy and deserialiser loads
(``benches/clock.sp``). Its figures at tt are given in the table below. Both columns were run with
the extracted interpolator from ``build/gds/pi.gds`` and clkbuf from its schematic. The figures
before the change are over the 19 samples that gave a value; signoff reports the row as not
measured because of the twentieth.

.. list-table::
   :header-rows: 1

   * - Figure
     - Before
     - After
   * - Spacing error without mismatch
     - −0.13 ps
     - 0.05 ps
   * - Spacing error, mean of the samples
     - −10.1 ps
     - 0.53 ps
   * - Spacing error, sigma of the samples
     - 74.5 ps
     - 6.53 ps
   * - Mean ± 3 sigma (row ±5 ps)
     - −234 to 213 ps
     - −19.1 to 20.1 ps
   * - clkbuf supply power
     - 2.64 mW
     - 3.53 mW

The row clock_spacing_mismatch is still missed. The bench copy with the interpolator's schematic
gave 3.5 ps sigma for the new clkbuf, against 6.53 ps with the extracted interpolator. The cause of
that difference was not isolated. In the copy's samples the remaining spread is shared by the
second preamplifier's offset, the first inverters, the second stage and the slicer clock drivers,
each with 2 to 4.5 ps sigma, so no single stage now dominates. Doubling the
first inverters again raised clkbuf power by 0.53 mW and lowered the slope at their inputs to
1.8 mV/ps, so it was not kept.

The interpolator bench sweeps all 64 codes at the locked corners, and with the new clkbuf it gave
the worst figures below at 2 GBd (1 GBd in brackets). Every row of that bench is met.

.. list-table::
   :header-rows: 1

   * - Corner
     - Spacing error
     - Error-slicer skew
     - Worst duty cycle
     - clkbuf power
   * - tt
     - 1.75 ps (1.90 ps)
     - 0.20 ps (0.10 ps)
     - 50.3 %
     - 3.50 mW (2.33 mW)
   * - slow
     - 2.73 ps (2.23 ps)
     - 0.48 ps (0.08 ps)
     - 51.3 %
     - 3.22 mW (2.13 mW)
   * - fast
     - 1.66 ps (1.37 ps)
     - 0.18 ps (0.15 ps)
     - 49.7 %
     - 4.07 mW (2.82 mW)

At the crossed corner ss_cold (ss, high R and C, 1.71 V, −40 °C) the clock bench gave a spacing
error of −0.25 ps without mismatch, where the former clkbuf had given 7.6 ps in the interpolator
bench.

4. Runs
-------

The figures above were made by the commands below.

- ``signoff sim signoff/asabaudlink.toml clock --corner tt --samples 0`` (nominal),
- ``signoff sim signoff/asabaudlink.toml clock --corner tt --samples 20 -j 2`` (mismatch),
- ``signoff sim signoff/asabaudlink.toml pi --corner CORNER -j 1`` for tt, slow and fast,
- ``signoff sim build/clock-work/asabaudlink_crossed_clock.toml clock --corner ss_cold --samples 0 -j 1``
  on a configuration written by the crossed-corner script's own function, with the clock bench
  added,
- the same clock bench with the former clkbuf schematic put in by a ``[[cell]]`` entry of a copy
  of the configuration, with ``--samples 0`` and ``--samples 20``.

One run of the clock bench costs about 17 CPU-s, most of it in the 18 settling periods.

5. Extracted interpolator
-------------------------

The clock bench with the extracted interpolator and the bench copy with its schematic do not
sample the same clkbuf. The kit draws one mismatch value for each device instance in the order in
which ngspice expands the deck, and pi is expanded ahead of clkbuf and the loads. The extracted pi
holds 208 device instances against 188 in the schematic, so with the same seed every device of
clkbuf receives another value. The gap between 6.53 ps and 3.46 ps is therefore mainly the gap
between two draws of 20 samples, which is not an effect of the layout. With 20 samples the sigma
itself has a standard error of about 16 %. Every figure of this section has clkbuf simulated
from its schematic unless a line says otherwise.

The two netlists differ in the devices listed below. Every other device has the same size and
count in both.

.. list-table::
   :header-rows: 1

   * - Devices
     - Schematic
     - Extracted
   * - unit source XMc of each cell
     - one 4/1 µm
     - two 2/1 µm
   * - buffer tail XMt
     - 4/1 µm, m = 3, one draw
     - three 4/1 µm, one draw each

Neither change raises the mismatch. The two halves of a unit source give about the current sigma
of one device of their total area, and the three tail devices average their own draws where the
schematic's m = 3 repeats one.

To compare the interpolators on the same clkbuf, decks were built from the run folders of signoff
with the pi instance moved to the end of the deck. The bias, clkbuf and the loads then draw the
same values with either interpolator (checked on the delvto of XM1pn). Mismatch was switched off
in chosen devices by mult = 1e12, because the kit divides each device's mismatch by
sqrt(w·l·mult) and uses mult nowhere else. The figures at tt over 20 samples are given in the
table below.

.. list-table::
   :header-rows: 1

   * - Interpolator
     - Mismatch in
     - Draw
     - Sigma
     - Mean ± 3 sigma
   * - extracted
     - all blocks
     - clock bench
     - 6.53 ps
     - −19.1 to 20.1 ps
   * - schematic
     - all blocks
     - clock bench order
     - 3.46 ps
     - −10.2 to 10.5 ps
   * - schematic with the extracted wiring capacitance
     - all blocks
     - as the row above
     - 3.81 ps
     - −11.0 to 11.9 ps
   * - extracted
     - clkbuf
     - pi last
     - 6.35 ps
     - −18.5 to 19.5 ps
   * - schematic
     - clkbuf
     - pi last, same as the row above
     - 5.82 ps
     - −17.1 to 17.8 ps
   * - extracted
     - pi
     - clock bench
     - 0.57 ps
     - −1.7 to 1.7 ps
   * - schematic
     - pi
     - clock bench order
     - 0.51 ps
     - −1.7 to 1.4 ps

On the same draw the extracted interpolator raises the sigma by about 10 %. Its wiring adds about
50 fF to each buffer output and 41 fF to each output, with about 10 fF between outp and outn and
from the buffer outputs to the outputs. In the first sample this lowers the interpolator's swing at
code 8 from 216 to 153 mV (differential peak), and the single-ended slope at the first inverters'
inputs from 1.74 to 1.40 mV/ps. The interpolator's own mismatch adds about 0.5 ps with either netlist.

The share of each group of clkbuf devices was measured with the extracted interpolator, pi last,
and mismatch in that group alone. The results are given in the table below, with the share of the
sum of the group variances. The crossings of each stage's node pair in the 20 samples of the clock
bench give the same order (6.17 ps added between ap, an and b1p, b1n).

.. list-table::
   :header-rows: 1

   * - Group
     - Devices
     - Sigma alone
     - Share
   * - interpolator
     - pi
     - 0.57 ps
     - 1 %
   * - couplings and replica
     - XC*, XRg*, XRc*, XRh*, XRb*, XMrp, XMrn
     - 0.02 ps
     - 0 %
   * - first preamplifier
     - XMap, XMan, XMpt, XRpp, XRpn
     - 0.98 ps
     - 2 %
   * - second preamplifier
     - XMbp, XMbn, XMqt, XRqp, XRqn
     - 0.88 ps
     - 2 %
   * - first inverters
     - XM1pp to XM1nn
     - 6.16 ps
     - 91 %
   * - second inverters and keepers
     - XM2pp to XK2nn
     - 1.09 ps
     - 3 %
   * - third inverters, keepers and drivers
     - XM3pp to XK3nn, Xge to Xddb
     - 0.59 ps
     - 1 %

The first inverters set the spread. From the kit's model their trip points are estimated to
differ by about 6 mV sigma (the kit scales the nfet's mismatch by 1.6 at 4/0.15 µm), which is
about 4.4 ps at 1.40 mV/ps, and their delay mismatch at this slow input adds the rest. The
replica gives both inverters one bias, so it corrects neither. Without the first inverters the
other groups would still give 1.6 to 1.9 ps (by difference and by sum), more than the 1.5 ps that
the row allows at a mean of 0.5 ps, so no change of sizes alone can meet the row. Halving the
first inverters' sigma takes four times their gate area and still leaves about 3.5 ps.

The smallest change found biases each first inverter from its own output. XRbp and XRbn are
moved from vm to b1p and b1n and lengthened to 51 µm (50 kΩ). The mean of each inverter's output
then equals the mean of its input, which holds the input close to that inverter's own trip point.
The loop gain is estimated at vdd/(π·A) = 3.3 for the 173 mV single-ended amplitude at ap, and
its time constant at about 3 ns, well inside the 18 settling periods. The replica (XMrp, XMrn and the
10 × 10 µm XCvm) is then unused and can be removed, which saves its 53 µA (0.10 mW). No device
is added. It was tried with the replica left in place, so that every other device kept its draw,
and the results are given in the table below.

.. list-table::
   :header-rows: 1

   * - Figure
     - Replica bias
     - Self-biased first inverters
   * - Spacing error without mismatch, tt
     - 0.05 ps
     - −0.38 ps
   * - Spacing error without mismatch, slow
     - not run
     - −1.69 ps
   * - Spacing error without mismatch, fast
     - not run
     - −0.02 ps
   * - Spacing error, sigma of the samples
     - 6.53 ps
     - 2.31 ps
   * - Mean ± 3 sigma (row ±5 ps)
     - −19.1 to 20.1 ps
     - −7.2 to 6.7 ps
   * - Sigma, second draw (seed 2)
     - 5.42 ps
     - 1.81 ps
   * - Mean ± 3 sigma, second draw
     - −15.3 to 17.2 ps
     - −5.3 to 5.5 ps
   * - clkbuf supply power, tt
     - 3.53 mW
     - 3.53 mW

The self-bias lowers the sigma by a factor of 2.8 and 3.0 on the two draws, but the row is still
missed, narrowly on the second draw. Over both draws its sigma is about 2.1 ps against the 1.5 ps
that the row allows. By the group figures above, the sigma left is spread over the
preamplifiers, the second stage, the interpolator and what remains of the first inverters at
about 1 ps each, so a larger device in one stage will not close the gap. By the same sums, four
times the gate area of both preamplifier pairs and of the second stage, added to the self-bias,
would bring the sigma to about 1.5 ps, with more power and input capacitance in each stage. A
correction of the even-to-odd spacing across both paths would leave more margin. Neither was
tried. The nominal spacing at slow is close to that of the drawn
clkbuf with the replica bias (−1.84 ps, fast 0.04 ps). The interpolator bench, the crossed corner
and the layout were not run with the self-biased inverters.

The figures of this section were made by the commands below. Scratch files are in
``build/mismatch-work``.

- ``signoff sim signoff/asabaudlink.toml clock --corner tt --samples 20 --schematic -j 2`` (schematic
  interpolator),
- ``signoff sim build/mismatch-work/mm_pi_caps.toml clock --corner tt --samples 0`` and
  ``--samples 20``, a configuration copy whose pi is the schematic with the extracted wiring
  capacitance lumped in (``pi_caps.spice``, written by ``picaps.py``),
- own decks written by ``deck.py`` from the run folders of the two mismatch runs, 20 samples each,
  run by ``run_set.sh`` with the ``.spiceinit`` of signoff, and each stage's crossings read by
  ``stages.py`` and ``analyse.py``,
- ``signoff sim build/mismatch-work/mm_selfbias.toml clock --corner tt --samples 0`` and
  ``--samples 20`` (also with ``--seed 2``), and ``--corner slow,fast --samples 0``, a
  configuration copy with the self-biased clkbuf (``clkbuf_selfbias.spice``),
- ``signoff sim build/mismatch-work/mm_base.toml clock --corner tt --samples 20 --seed 2 -j 2``,
  a copy of the configuration that keeps the clkbuf schematic, for the second draw with the
  replica bias,
- ``signoff sim signoff/asabaudlink.toml clock --corner slow,fast --samples 0 -j 2``, which
  simulates clkbuf from its layout, for the nominal figures of the drawn clkbuf.
