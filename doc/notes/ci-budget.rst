CI's CPU budget against the plan's 9,000 CPU-s
===============================================

The plan gives CI 30 minutes on an idle 8-core machine and 9,000 CPU-s, so that a 2-core machine
finishes inside CI's 120-minute stop once the logic's flow and a 1 GBd lane join (12,000 CPU-s).
This note records the three attempts at that budget and why the third leaves it open.

1. Attempts
-----------

1. One worker budget of lock-file slots for every ngspice run of every bench, configuration and
   fault copy; KLU in the lane, interpolator and threshold decks; the lane without the runs that
   give only model figures; one 300 ppm training; the kickback and 500 MHz interpolator rows on
   the model bench's own runs; the odd-clock fault on the short restart bench. The clean-clone
   run went from 4,219 s and 20,460 CPU-s to 2,505 s and 16,645 CPU-s (the next clean-clone run,
   with no change that bears on CPU time, took 2,429 s and 16,359 CPU-s).
2. Cheaper aperture search, kickback pattern start and deserialiser step in the block runs that
   the model reads. They moved the codes that the logic trains at every corner and the lane then
   failed ``model_agreement`` at slow and ``error_bit_agreement`` at tt and slow, so they were
   taken out (note on the trained codes moved by sub-picosecond changes of the block runs).
3. The lane sends 320 bits instead of 360 and compares 272 instead of 312, the block runs start
   with the kickback pattern, the longest, and numpy's BLAS runs on one thread. Before these
   changes, the load that CI puts on the machine was measured, together with the simulator
   settings of the lane transient that were not yet tried (section 2).

2. What was measured for the third attempt
-------------------------------------------

**Load.** The lane deck of the last clean-clone CI run at tt, run alone beside three other
ngspice runs on the idle 8-core machine, took 1,062 CPU-s (26,405 time points, 99,118
iterations) against 1,065 CPU-s in CI. Eight copies of a 6 ns cut of the same deck, started at
once, took 45.1 to 47.9 CPU-s each against 43.8 CPU-s for one alone. With the worker budget in
place, CI's CPU seconds are the simulations' own work: running fewer of them at once would not
lower them.

**The lane's transient.** The first 20 ns of the tt deck took 10,027 iterations on 2,689 time
points, with device load 75 % of the transient's time and LU factorisation 10 %.
``.option bypass=1`` cut the iterations by 17 %, but in the whole run the clock divider lost
every other word clock and 11 of 176 compared bits were wrong, as in the earlier bypass trial
of the note on the lane transient's CPU time, so it stays out. ``method=gear`` took more time
points (2,804), ``trtol=10`` 10 % fewer (2,424) and ``reltol=2e-3`` 19 % fewer (2,176,
8,253 iterations); the last two loosen the time-step and Newton tolerances that the lane's
decisions within a few millivolts of the error slicer's threshold rest on, and were not run in
full. Cutting the compared bits is the one change that leaves every decision as it was: the
lanes of the last CI run, cut at 320 bits, give the same bit errors (0), eye heights and widths,
energy within 0.003 pJ and error-bit shares within 0.5 points (tt 31.8 %, slow 21.2 %, fast
12.7 %) on 272 bits. Cutting the 60 settling bits instead lowered the fast eye by 4.5 mV at 30
bits and put the slow error-bit share on its 20 % limit at 40 bits, so they stay at 60.

**The block runs.** The training on the lane's own model of the last CI run found other CTLE
codes at tt and at fast when every interpolator phase moved by 0.1 ps (note on the trained codes
moved by sub-picosecond changes of the block runs). Any change to a block run that the model
reads therefore changes the lane's codes somewhere, and the lane's rows at new codes
(``model_agreement``, ``error_bit_agreement``) have failed before. The block runs stay as they
are until the model agrees with the lane by a wider margin; its eye is 10 to 16 % taller than the
lane's at the lane's codes, and about half of that is the 0.03 to 0.07 UI by which its even
sample lies after the lane's (``model-sample-placement`` in the pending list).

3. The floor of the present plan
--------------------------------

The table gives a corner's share from the per-run CPU ledgers (``ngspice_cpu.csv``) of the last
clean-clone run before the third attempt, at tt, with the lane transient scaled to 320 bits.
Both the lane bench and the model bench characterise every block at every corner, because the
lane trains on its own model and nothing is cached between benches.

.. list-table::
   :header-rows: 1
   :widths: 50 25

   * - Part of one corner
     - CPU-s
   * - lane: block runs for its one training
     - 1,040
   * - lane: transient, 320 bits
     - about 950
   * - lane: error slicer decision-instant runs
     - 150
   * - model: the same block runs, the slow ramp and the termination
     - 1,140
   * - model: 500 MHz CTLE, interpolator and deserialiser runs
     - 420
   * - model: fourteen trainings and the BER estimates (Python and Icarus)
     - 320
   * - one corner in all
     - about 4,000

Three corners come to about 12,000 CPU-s before the pi, clock, slicer, threshold, restart,
CTLE and logic benches, the three planted faults, the unit tests, the layout and signoff itself
(about 3,600 CPU-s together). The plan's 9,000 CPU-s is therefore below the floor of the present
benches by about 6,600 CPU-s even with every run at the resolution it has, and a 2-core machine
needs about 130 minutes for this CI against its 120-minute stop. Reaching the budget needs a
change of plan, not of settings: one characterisation a corner that both the lane and the model
rows read, or a model that agrees with the lane well enough that its block runs can be made
coarser without the lane's rows failing at the codes that then come out. ``ci-budget`` stays in
``signoff/pending`` with the figures of the last clean-clone run.

4. The run on another machine
-----------------------------

The clean-clone run on 291ec12 ran on another 8-core machine (8 vCPUs, reported as AMD EPYC)
with no change to the benches. It took 895 s of wall time and 5,689 CPU-s, with at most 8
ngspice runs at once in 3,429 samples, within the plan's budget there. The lane transients cost
322 to 373 CPU-s for 320 bits against 864 to 978 in the run on 5e3a694, the lane benches 764 to
833 CPU-s and the model benches 654 to 666, so the floor of section 3 scales by about 0.36 on
that machine. The trained codes moved at every corner although nothing that the model reads had
changed (tt 9, 3, 40, 3, slow 9, 0, 54, 59, fast 12, 0, 30, 43), and at those codes the slow
lane's error bits were high on 19.7 % of the even samples of a 1 and ``model_agreement`` read
19.4 % at slow. The budget therefore depends on the machine that CI lands on, and the plan's
9,000 CPU-s stays out of reach on the slower one until one characterisation a corner serves
both the lane and the model rows.

The clean-clone run on 6e9b595, with the logic's flow as a bench of its own on 2 slots of the
budget, took 1,185 s and 7,455 CPU-s on the same machine, with at most 8 ngspice runs at once in
4,555 samples. The flow took 907 CPU-s, the lane transients 409 to 435 CPU-s and the lane
benches 895 to 934, against 764 to 833 in the run without the flow, so the lanes' runs cost about
15 % more beside it although the budget kept the simulators within the cores.

The clean-clone run on a109431, which adds only the flow's report of the phase register's
recurrence, gave the same trained codes and figures on the same machine but took 1,480 s and
9,499 CPU-s, with lane transients of 515 to 612 CPU-s and a flow of 1,122 CPU-s. The CPU seconds
of identical simulations thus varied by about a third between runs on one machine, and the plan's
9,000 CPU-s was missed by 499 CPU-s in that run. The budget stays open.
