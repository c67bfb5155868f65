Interpolator phase table CPU time
=================================

The interpolator bench (``benches/pi.py``) simulates pi and clkbuf from their extracted layouts,
with 883 and 190 capacitors, together with the slicer and deserialiser clock loads. The deck holds
381 transistors and 2,186 circuit equations. All 64 codes are stepped by PWL code lines inside one
transient: 16 warm-up periods, then one settling and two measured periods for each code, then pd
raised for 2 and 6 periods. The maximum step is 20 ps. The same table is run by the pi bench at
1 GHz and 500 MHz, by the drawn-block configuration and by the model and lane benches, at every
corner.

1. Cost of the table
--------------------

At tt and 1 GHz the former deck took 17,021 time points and 66,758 Newton iterations, 3.9 for each
point, in 254 CPU-s. Device evaluation and matrix loading took 69 % of that time, LU factorisation
17 % and the solve 5 %. The 20 ps maximum step alone gives 50 points a nanosecond, and the run took
79. Most of the rest follows the eight corners a period of the quadrature clock sources. Each corner
is a breakpoint, after which ngspice restarts at order one with a tenth of the previous step. At
500 MHz the run took 28,101 points and 103,242 iterations.

2. Candidates
-------------

Each candidate was run on the whole table at tt and 1 GHz and compared with the former deck. The
table below gives the largest change of any code's clk_e, clk_o or clk_x phase, where 0.3 ps is
allowed. Every candidate below KLU was run with KLU, except the clock sources without breakpoints.

.. list-table::
   :header-rows: 1

   * - Candidate
     - Time points
     - Newton iterations
     - Largest phase change
   * - former deck
     - 17,021
     - 66,758
     - none
   * - ``.option klu``
     - 17,021
     - 66,752
     - below 0.001 ps
   * - trtol = 14 and reltol = 2e-3
     - 16,012
     - 62,540
     - 0.11 ps
   * - abstol = 1e-10
     - 17,010
     - 66,503
     - 0.13 ps
   * - vntol = 1e-4
     - 17,023
     - 64,248
     - 0.14 ps
   * - device bypass
     - 17,025
     - 66,747
     - 0.97 ps
   * - maximum step 40 ps
     - 14,992
     - 61,340
     - 4.94 ps
   * - maximum step 10 ps
     - 27,223
     - 94,660
     - 2.45 ps
   * - clock sources without breakpoints (B sources of the same trapezoid)
     - 11,942
     - 50,528
     - 2.40 ps
   * - warm-up of 12 periods
     - 16,720
     - 65,575
     - 0.43 ps
   * - settling 0.5 and measurement 1.5 periods a code
     - 12,072
     - 47,263
     - 5.44 ps
   * - settling 1 and measurement 1.5 periods a code
     - 14,580
     - 57,116
     - 2.58 ps
   * - settling 3 and measurement 2 periods a code
     - 26,803
     - 105,434
     - 1.82 ps

KLU reaches the same time points and figures, within 1e-6 ps, and its factorisation and solve take
22 to 28 CPU-s of a 1 GHz table against 41 to 57 CPU-s with Sparse 1.3.

Two properties of the former deck rule out the larger savings. A 10 ps maximum step moves every
phase by −0.9 to −2.4 ps, so the table carries about 1.6 ps of step error, and any change of the
time grid in the sweep moves the phases by 1 to 5 ps. Three settling periods a code move the phases
by up to 1.8 ps and the spacing error from 2.17 to 0.76 ps, because the edges one and two periods
after a code step still carry that step's transient. In the former deck those two edges differ by
up to 2.0 ps at 1 GHz and 3.2 ps at 500 MHz, so a shorter slot measures another part of the
transient. A window of 1.5 periods also leaves some codes without a whole high phase, so the duty
cycle of those two runs was taken from the other codes. Device bypass adds a drift that grows to
0.9 ps over the sweep. The schedule, the step and the clock sources were therefore kept.

The warm-up was kept at 16 periods. At 1 GHz the edges of code 0 lie 0.3 to 0.6 ps from the mean of
its window at 12 to 13 ns, 0.06 to 0.24 ps at 16 to 17 ns and within 0.04 ps inside the window
(17.4 to 19.4 ns), and a warm-up of 12 periods moved code 0 by 0.43 ps. At 500 MHz they lie 0.2 to
0.6 ps away at 20 to 28 ns and within 0.04 ps inside the window (34.8 to 38.8 ns). The AC couplings
of clkbuf have therefore settled for code 0 at both rates, but not with four periods fewer.

trtol = 14 with reltol = 2e-3 saves 6 % of the iterations and moves the 1 GHz table at tt by
0.11 ps, but the 500 MHz table by 0.50 ps, so it was not kept either.

3. Change
---------

The deck sets ``.option klu``. ``deck``, ``measure`` and ``run_pi_table`` take the argument
``idle``, true by default. Without it the run stops half a period after the last code's window, pd
stays low, and the figures lack pd_slicer_clock_high and pd_deser_clock_edges. Only the 1 GHz run
of the pi bench prints those rows, so the bench runs its 500 MHz table without the idle window,
which saves about 3.4 % of its iterations. The model and lane benches take their tables from
``_pi_table`` in ``benches/model_bench.py``, which still runs the window. With ``idle=False`` a
1 GHz table at tt took 64,529 iterations against 66,752. Its phases and clock rise time were the same
within 1e-6 ps, and its clkbuf power within 0.004 %.

4. Results
----------

The former and the new deck were run side by side at each corner and rate, and with the
drawn-block configuration at tt. The table below gives the kernel's CPU time of each ngspice
process, its Newton iterations and the largest phase change. The 500 MHz runs of the new deck have
no idle window.

.. list-table::
   :header-rows: 1

   * - Run
     - CPU former
     - CPU new
     - Iterations former
     - Iterations new
     - Largest phase change
   * - tt, 1 GHz
     - 253.8 s
     - 165.0 s
     - 66,758
     - 66,752
     - 1e-6 ps
   * - tt, 500 MHz
     - 363.6 s
     - 287.5 s
     - 103,242
     - 99,700
     - 6e-5 ps
   * - slow, 1 GHz
     - 200.3 s
     - 186.2 s
     - 62,969
     - 62,969
     - 3e-5 ps
   * - slow, 500 MHz
     - 313.7 s
     - 246.6 s
     - 99,702
     - 96,234
     - 3e-7 ps
   * - fast, 1 GHz
     - 188.2 s
     - 140.8 s
     - 72,665
     - 72,666
     - 1e-8 ps
   * - fast, 500 MHz
     - 304.7 s
     - 242.2 s
     - 108,483
     - 104,872
     - 1e-7 ps
   * - tt, 1 GHz, drawn blocks
     - 155.3 s
     - 117.1 s
     - 59,961
     - 59,961
     - 1e-7 ps

In every run INL and the smallest step agreed within 1e-6 LSB, spacing and error skew within
1e-4 ps, duty cycle within 1e-5 %, clock rise within 0.001 ps and clkbuf power within 0.011 %. At
1 GHz both decks gave 0 slicer clock high phases and 6 deserialiser clock edges with pd raised.

The new table takes 0.65 to 0.93 of the former CPU time, 0.78 over the seven runs together, which
is short of half. Repeated pairs at tt 1 GHz, tt 500 MHz and slow 1 GHz gave 0.83, 0.80 and 0.71.
The spread comes from the machine, which ran other jobs at a load average of 4.7 to 6.9 on its 8
cores, and the device time of one iteration of the former deck ranged from 1.7 to 2.6 ms between
runs. The iteration counts are the figures that do not depend on the load.

5. Runs
-------

Every figure of this note comes from decks written by ``deck`` of the former and the changed bench,
with the kit headers and all-cells netlists of tt, slow and fast (extracted pi and clkbuf), run by
ngspice 45 in batch mode with one thread and the start-up file that signoff writes, at most two at a
time, and read by ``measure``. CPU time is the user and system time of each ngspice process as the
kernel reports it. The bench's own command ``benches/pi.py --rate half`` was also run once at tt
with the new deck and printed the former six rows in 279 CPU-s. The candidates were run at tt and 1
GHz only, except the tolerances, which were also run at tt 500 MHz and slow 1 GHz. Signoff, the
model and lane benches and the 500 MHz table of the drawn blocks were not run. The scripts that ran
and compared the decks were scratch files outside the project and are not committed.
