Lane transient CPU time
=======================

The lane bench runs one ngspice transient of the whole receive lane, with the module transmitter,
the channel, both pads, the termination, both CTLE stages, the three slicers, the threshold ladder,
the extracted pi and clkbuf and the deserialiser. It sends 360 PRBS7 bits at 2 GBd (184 ns with
``tran 5p 184n 0 20p``), lets 60 of them settle and compares 312. The transient cost 2.9 to
3.3 CPU-s a bit in CI, against a budget of 2 CPU-s a bit at every corner.

The deck now asks for the KLU solver (``.option klu``). This halves the CPU time of the transient
at every corner and leaves every decision, the eye and the energy as they were. A transmitter
without breakpoints would save another third, but it moves error-slicer decisions that lie within
a few millivolts of the threshold, so it is a setting of the bench (``SMOOTH_TX``) and is off.

1. Where the time went
----------------------

The old deck at tt took 99,030 Newton iterations on 22,743 accepted and 3,630 rejected time
points. Of its 2,043 CPU-s, device load took 54 %, LU factorisation 26 %, the solves 13 % and the
truncation-error check 2 %. Parsing and subcircuit expansion took 15 s with the ngspice settings
that signoff gives (``ngbehavior=hsa``), and 62 s without them.

The variants below were run on the tt deck for its first 42 ns (82 bits). Iterations and time
points do not depend on the machine's load, so they are compared across batches, and CPU time is
compared only between runs made side by side.

.. list-table::
   :header-rows: 1

   * - Deck
     - Accepted points
     - Rejected points
     - Iterations
     - Outcome
   * - old, PWL transmitter, Sparse 1.3
     - 5,158
     - 800
     - 22,253
     - reference
   * - schematic pi and clkbuf instead of the extracted ones
     - 5,184
     - 854
     - 22,494
     - diagnostic, 12 % less CPU than the old deck beside it
   * - transmitter as a behavioural pwl with the same corners
     - 4,025
     - 779
     - 18,777
     - no breakpoints from the transmitter
   * - the same with its corners rounded over ±20 ps
     - 3,514
     - 449
     - 16,072
     -
   * - corners rounded over ±30 ps, KLU
     - 3,306
     - 274
     - 14,795
     - run in full as the smooth deck
   * - corners rounded over ±20 ps, KLU, 30 ps maximum step
     - 3,370
     - 758
     - 17,128
     - clock edges moved by 3 ps, rejected
   * - same corners, ``.option bypass=1``
     - 4,056
     - 793
     - 18,915
     - divider started one clock cycle later, rejected

The extracted pi and clkbuf add 400 equations to the 7,132 of the schematics and about 12 % to
the CPU time, with the same number of iterations. They are not where the time goes. This pair of
runs was made side by side without the signoff settings.

A PWL source sets a breakpoint at every corner. At each one ngspice restarts the integration at
first order and cuts the next step to a tenth of the distance to the following breakpoint. The
transmitter's corners lie 83.3 ps either side of each bit boundary, 0.33 ps from the corners of
the I clock at 83 ps, so a quarter of the old deck's steps were shorter than 2 ps. The lossless
line adds no breakpoints of its own, because its slope test cannot pass with ``rel=10``. The
transmitter and channel alone took 16,108 accepted points for 184 ns with ``rel=10`` and 16,703
with ``rel=1``.

KLU factors this matrix about six times faster than Sparse 1.3 and solves it nine times faster.
The load per iteration also fell, from 11.1 ms to 7.6 ms in the full tt runs, which fits the
cheaper clearing of KLU's matrix before each load. With KLU, device load is 74 % of the
transient.

The quadrature clock sources keep their PWL breakpoints. Converting them moved the interpolator's
clocks by up to 2.1 ps (Kit and tool notes, section 2). The smooth deck of section 3, whose clock
sources are unchanged, already moves the edges of clk_e and clk_o by 0.6 to 0.8 ps on average,
so a shift below 0.5 ps could not be shown for converted clocks either.

2. Changes
----------

``benches/lane.py`` adds ``.option klu`` (``SOLVER``) to the deck. Nothing else in the deck
changes.

``transmitter.write_tx_spice`` takes ``smooth=True``, which the lane bench uses when ``SMOOTH_TX``
is set. The positive leg is then one behavioural source, ``bsrcp srcp 0 v=pwl(time, ...)``, and
the negative leg follows it through ``esrcn`` with a gain of -1. Each corner of the PWL waveform is
replaced by the parabola that meets both segments with their slopes 18 % of the ramp before and
after it (±30 ps at 100 ps 20-80 %), drawn as eight chords. The ramp stays linear from 20 % to
80 %, so the 100 ps edges, the levels and the bit timing are those of the PWL source, and the two
source waveforms differ by at most 35 mV near a corner. A behavioural pwl extrapolates its last
segment, so one more point holds the last level.

3. Results
----------

Each corner's decks were written by ``write_deck`` with the codes of the last CI run (tt: gdc 9,
gdc2 2, dac 40, range 0, pi 3; slow: 9, 0, 53, 0, 60; fast: 11, 0, 31, 0, 43), the corner's kit
header and the tt extraction of pi and clkbuf, which holds capacitance only. Every deck ran for
all 360 bits with the ngspice settings that signoff gives. The figures come from
``measure_lane`` on ``lane.txt``. Its error-slicer decision instant was given as 0 s and 100 mV
for every run, so its ``eout_mismatches`` figures are not compared, while the eout bits themselves
are. CPU time is the kernel's user and system time of ngspice alone.

The old and the new deck are compared in the table below. The three old decks ran side by side
at a load of 4 to 7 on 8 cores, and so did the three new decks, beside other benches. On this
machine the old deck took 5.4 to 5.9 CPU-s a bit, against 2.9 to 3.3 in CI, so the ratio of new
to old is the figure to carry over. It is 0.49 to 0.50, which puts the new deck at 1.4 to
1.6 CPU-s a bit on CI's figures.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt old
     - tt new
     - slow old
     - slow new
     - fast old
     - fast new
   * - CPU-s for 360 bits
     - 2,043
     - 1,015
     - 1,962
     - 956
     - 2,119
     - 1,046
   * - CPU-s a bit
     - 5.67
     - 2.82
     - 5.45
     - 2.65
     - 5.89
     - 2.90
   * - Newton iterations
     - 99,030
     - 99,118
     - 93,816
     - 94,052
     - 103,905
     - 103,705
   * - bits compared
     - 312
     - 312
     - 312
     - 312
     - 312
     - 312
   * - bit errors
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - eye height
     - 300.21 mV
     - 300.48 mV
     - 342.05 mV
     - 342.19 mV
     - 238.93 mV
     - 238.96 mV
   * - eye width
     - 0.8594 UI
     - 0.8594 UI
     - 0.8281 UI
     - 0.8281 UI
     - 0.8125 UI
     - 0.8125 UI
   * - energy
     - 8.8617 pJ
     - 8.8617 pJ
     - 8.2161 pJ
     - 8.2161 pJ
     - 9.5979 pJ
     - 9.5980 pJ
   * - votes early, late
     - 37, 2
     - 37, 2
     - 21, 18
     - 21, 18
     - 22, 19
     - 22, 19
   * - error_high_pct
     - 31.17
     - 31.17
     - 20.78
     - 20.78
     - 12.20
     - 12.20
   * - dout and eout words identical
     -
     - 39 of 39
     -
     - 39 of 39
     -
     - 39 of 39

Every data and error decision of the new deck equals the old one, word by word, at every corner.
The eye height moved by at most 0.27 mV and the edges of clk_e and clk_o by at most 0.9 ps.

Two faster decks were run in full beside these, both with KLU. The smooth deck has the rounded
transmitter above, and the other has the transmitter as a behavioural pwl with the PWL source's
own corners. Their differences from the old deck are listed in the table below. Every figure not
listed has the old deck's eye width, and its eye height within 0.7 mV and energy within 0.02 % of
the old deck's.

.. list-table::
   :header-rows: 1

   * - Deck
     - Corner
     - CPU-s a bit
     - Iterations
     - eout bits changed
     - Votes, error_high_pct
   * - smooth
     - tt
     - 1.85
     - 65,625
     - 1 of 156
     - 36, 3 and 29.87
   * - smooth
     - slow
     - 1.74
     - 59,254
     - none
     - as old
   * - smooth
     - fast
     - 1.94
     - 70,027
     - 2 of 156
     - 21, 20 and 9.76
   * - same corners
     - tt
     - 2.60
     - 83,764
     - 1 of 156
     - 36, 3 and 29.87
   * - same corners
     - slow
     - 2.49
     - 79,922
     - none
     - as old
   * - same corners
     - fast
     - 2.80
     - 89,090
     - none
     - as old

The smooth deck ran at a load of 4 to 6 and the other at 3 to 8. Every data bit was identical in
both, with no bit errors. The changed error bits are decisions of slicer_err near its threshold.
At tt the input stood 1.95 mV above vthp - vthn at the sampling clock in the old deck and 0.18 mV
in the smooth one. At fast the two inputs stood 1.6 mV and 7.7 mV below it, and the old deck's
own error decisions at that corner already overlap between 8.5 mV and 4.6 mV below it. A move of
the clock edges by about a picosecond is enough to flip such decisions, and only KLU, which
changes nothing but rounding, left them alone.

4. Limits of these runs
-----------------------

The decks are the lane at transistor level, with the schematics of every block except pi and
clkbuf, which are extracted with capacitance only. The slow and fast decks use the tt extraction,
which does not depend on the corner. The codes are those of the last CI run and were not trained
again, and the threshold bench's decision instant was not run. Each deck ran once, and CPU figures
were compared only between runs made at similar load. No tolerance other than the maximum step,
no integration method other than the trapezoidal rule and no converted clock source was run in
full.

5. Later runs: load, tolerances and the number of bits
------------------------------------------------------

The tt deck of a later clean-clone CI run (codes 9, 2, 40, 0, 3), run again beside three other
ngspice runs on the otherwise idle machine, took 1,062 CPU-s for the 360 bits against 1,065 CPU-s
in CI, so the CPU seconds that CI prints for the lane are the deck's own work and not the load's.
On its first 20 ns, ``.option bypass=1`` cut the iterations from 10,027 to 8,298, but run in full
it lost every other edge of clk_div and got 11 of 176 compared bits wrong, as section 1 found
before; ``method=gear`` took 2,804 time points against 2,689, ``trtol=10`` 2,424 and
``reltol=2e-3`` 2,176 (8,253 iterations). The last two were not run in full, because they loosen
the tolerances on which the error slicer's decisions within a few millivolts of its threshold
rest.

The bench now sends 320 bits (``BITS_SENT``) and compares 272 of them, two PRBS7 periods and 18
bits more, instead of 360 and 312, which shortens the transient from 184 ns to 164 ns. The three
lanes of that CI run, read again by ``measure_lane`` up to 164 ns with 320 bits, gave the same
figures as on all 360 bits apart from the error-bit share:

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Figure, 360 bits / 320 bits
     - tt
     - slow
     - fast
   * - bits compared
     - 312 / 272
     - 312 / 272
     - 312 / 272
   * - bit errors
     - 0 / 0
     - 0 / 0
     - 0 / 0
   * - eye height, mV
     - 300.5 / 300.5
     - 342.2 / 342.2
     - 239.0 / 239.0
   * - eye width, UI
     - 0.859 / 0.859
     - 0.828 / 0.828
     - 0.8125 / 0.8125
   * - energy, pJ a bit
     - 8.862 / 8.860
     - 8.216 / 8.215
     - 9.598 / 9.597
   * - error bits high among even 1s, %
     - 31.2 / 31.8
     - 20.8 / 21.2
     - 12.2 / 12.7
   * - error bits at odds
     - 0 / 0
     - 0 / 0
     - 0 / 0

With fewer settling bits instead the figures moved: 30 settling bits took 4.5 mV off the fast
eye, and 40 put the slow error-bit share at 20.3 % on 360 bits, next to its 20 % limit, so the
60 settling bits stay. The CPU time a bit compared does not fall with fewer bits, and stays
near 3.5 CPU-s, against the plan's 2 CPU-s a bit (``lane-bench-cpu`` in the pending list).
