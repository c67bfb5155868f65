CPU time of the slicer block runs
=================================

The model and lane benches characterise the slicers at every corner with three transistor
benches on the schematic netlist: the kickback runs on PRBS7 from the module transmitter
through the channel (``benches/kickback.py``, slicer clocks held and running, the running ones
driven by pi and clkbuf from their extracted layouts), the error slicer's threshold table in
two decks (``benches/threshold.py``) and the aperture of the data and error slicers
(``benches/aperture.py``). The slow-ramp runs of the kickback bench give the kickback row,
the kickback bench measures its own apertures, and the threshold bench runs the same two
decks. Every run is ngspice 45 on one thread.

Where the time went
-------------------

Every aperture run read the kit and expanded the three slicers again, about 1.2 s of CPU,
before 2.6 s of transient that clocked four decisions ahead of the judged one at a maximum
step of 2 ps. A slicer took 27 runs, because the bracket of -150 to 200 ps needed 13 for each
ramp direction. The threshold decks solved their 2736 equations with Sparse 1.3, which spent
14.5 s of the 59 s transient of one deck at tt in factoring and solving.

In the clocked PRBS7 run, every other edge of the transmitter ended 0.33 ps after an edge of
the clock sources ended. At each of these breakpoints ngspice restarted its step from about
33 fs, and climbing back took 12 % of the run's time points in a 30 ns trial at tt. The held
PRBS7 run spends about two thirds of its device evaluations in the ladder, which is static
there but stays in the deck as the lane wires it. The ramp runs went on for 6 ns after the
last decision that the kickback row judges.

Changes
-------

The changes below leave the circuits, the stimuli, the windows of the PRBS7 runs and the
bisection's tolerance (0.25 ps) as they were.

- The aperture deck clocks one decision ahead of the judged one, with a maximum step of 3 ps
  and KLU. The search for each flip starts from a bracket of 4 ps either side of the flip at
  tt and doubles outward when the flip lies outside it. The falling search starts at the
  rising flip plus the difference of the two at tt. All runs of one slicer share one ngspice
  in pipe mode, which alters the ramp sources before each transient, so a slicer takes 14 to
  18 runs in one process besides the unclocked run that gives the input lag.
- The threshold decks solve with KLU. Every record of both decks came out the same to 0.001 mV.
- The transmitter of the PRBS7 runs starts 0.33 ps earlier (``pattern_start_s``), so that its
  edges end exactly where the clock sources' edges end. This moves the data against the slicer
  clocks by 0.07 % of a UI.
- The ramp runs stop at 31 ns in place of 35 ns. The last decision judged within +-300 mV came
  at 28.2, 27.9 and 29.1 ns at tt, slow and fast, and a run that ends while the ramp still lies
  within the span now raises.

Runs
----

The old and new code were run at tt, slow and fast with the kit header and all-cells netlist
of each corner at 1.8, 1.71 and 1.89 V. The threshold and aperture decks took a clock rise of
100 ps at tt, and the 20-80 % time of clk_e in the old clocked PRBS7 run at slow (118.2 ps)
and fast (85.3 ps). The kickback figures of both codes were read at the old apertures, which
isolates the kickback runs. Read at the new apertures instead, the ramp's disturbance moves by
0.17 mV at most and the PRBS7 eyes by 0.97 mV. The lane's decision-instant runs, whose decks
now also solve with KLU, were run once at tt (code 45 of range 0) and gave the same instant
(16 ps) and threshold (203.005 mV). The model, lane and kickback benches were not run end to
end, and neither were signoff or the half-rate runs.

The table below gives the CPU seconds of each run, old against new, measured by wait4 with the
old and new deck of a kind running side by side, so that both saw the same load from other
work on the 8-core machine (load average 1.8 to 7.1). Each figure is the mean of two such
passes, except for the apertures, which were measured once. The same deck differed by up to
77 % between the passes, and the held PRBS7 run, which did not change, came out between 4 %
faster and 19 % slower.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Run (old / new CPU s)
     - tt
     - slow
     - fast
   * - PRBS7, held
     - 69 / 72
     - 70 / 67
     - 54 / 64
   * - PRBS7, clocked
     - 237 / 216
     - 211 / 185
     - 258 / 235
   * - Ramp, held
     - 16 / 16
     - 18 / 16
     - 18 / 16
   * - Ramp, clocked
     - 72 / 66
     - 60 / 52
     - 76 / 70
   * - Threshold, two decks
     - 112 / 96
     - 107 / 91
     - 129 / 102
   * - Apertures, data and error
     - 140 / 27
     - 159 / 33
     - 161 / 32
   * - All of the above
     - 647 / 494
     - 624 / 445
     - 696 / 520

ngspice's own count of Newton iterations (operating point and transient) does not depend on
the load. The next table gives it for the same runs, old against new. The threshold decks
take the same iterations and spend less on each.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Run (old / new iterations)
     - tt
     - slow
     - fast
   * - PRBS7, held
     - 24382 / 24164
     - 24470 / 24037
     - 20997 / 21197
   * - PRBS7, clocked
     - 39905 / 36264
     - 39667 / 35593
     - 42944 / 39256
   * - Ramp, held
     - 4668 / 4250
     - 4776 / 4306
     - 4322 / 3914
   * - Ramp, clocked
     - 10757 / 9570
     - 10629 / 9474
     - 12538 / 11166
   * - Threshold, two decks
     - 43821 / 43924
     - 40528 / 40552
     - 46642 / 46727

The figures that the callers read are compared in the next table, old against new, with the
difference allowed. The threshold table, its gains, monotonicity, common-mode difference,
ripple and ladder power came out the same at every corner (the table within 0.001 mV), so
they are left out.

.. list-table::
   :header-rows: 1
   :widths: 28 20 20 20 12

   * - Figure (old / new)
     - tt
     - slow
     - fast
     - Allowed
   * - pattern_compression
     - 0.0626 / 0.0623
     - 0.0388 / 0.0387
     - 0.0516 / 0.0516
     - 0.003
   * - pattern_offset_mv
     - 0.06 / 0.07
     - -0.47 / -0.46
     - 0.17 / 0.01
     - 0.3
   * - pattern_disturbance_mv
     - 35.94 / 35.96
     - 40.05 / 40.00
     - 34.34 / 33.96
     - 0.5
   * - pattern_eye_held_mv
     - 290.6 / 291.0
     - 317.9 / 317.3
     - 89.6 / 89.8
     - 2
   * - pattern_eye_clocked_mv
     - 225.2 / 225.4
     - 298.4 / 297.7
     - 37.0 / 36.2
     - 2
   * - disturbance_mv (ramp)
     - 5.157 / 5.157
     - 5.651 / 5.651
     - 8.370 / 8.370
     - 0.5
   * - Aperture, data (ps)
     - -10.77 / -10.69
     - 2.90 / 3.03
     - -21.83 / -21.78
     - 1
   * - Aperture, error (ps)
     - -12.54 / -12.65
     - 0.80 / 0.58
     - -22.69 / -22.56
     - 1

The PRBS7 figures at fast come closest to the limits. Sample by sample, the disturbance of the
new runs differs from the old by 0.5 to 0.8 mV rms and by up to 3 mV, because the clocked run
now takes other time steps through each kick. Read 0.33 ps later, the old runs at fast move
by only 0.02 mV in the worst disturbance and 0.005 mV in the offset, so the shift of the data
accounts for little of it.

The ramp runs keep every judged decision, so their figures are unchanged, while clock_rise_ps,
the median over the ramp's edges, moves by up to 0.34 ps (102.17 to 101.91 ps at tt).

What was left
-------------

These were tried and not kept, because they moved a figure or gained too little.

- A truncation-error tolerance of 14 in place of 7 cut a 30 ns held trial by a quarter of its
  iterations, but on both PRBS7 runs it moved pattern_compression by +0.0062 at tt.
- A relative tolerance of 0.002 cut a 30 ns held trial by 27 % of its iterations but moved its
  samples by up to 0.35 mV. Device bypass moved them by up to 41 mV.
- A maximum step of 50 ps in the threshold decks moved the threshold of code 0 in range 1 by
  3.0 mV and the ripple by up to 0.12 LSB.
- Stopping the PRBS7 runs at 78.8 ns, the earliest stop that still judges all 127 positions,
  moved pattern_offset_mv by 0.41 mV at tt. A stop at 80 ns moved it by 0.20 mV for 3 % of the
  run.
- Going straight to gmin stepping cut the held run's operating point from 1366 to 290
  iterations in a 30 ns trial at tt, but moved its samples by up to 0.22 mV. It was not run
  on the figures.
- The first threshold segment keeps its twelve periods ahead of the ramp. After the operating
  point the threshold pair's common mode climbs for about ten periods (1214 to 1290 mV at tt)
  and vthp - vthn at code 21 by 1.8 mV.

The PRBS7 runs stay the largest item, at 250 to 300 CPU-s a corner for each bench that runs
them.

Taken out again
---------------

In the clean-clone CI run on the commit that carried these changes, the apertures' 0.05 to
0.22 ps and the kickback line's shift moved the codes that the logic trains on the model at
every corner, and the lane at those codes missed ``model_agreement`` at slow and
``error_bit_agreement`` at tt and slow (note on the trained codes moved by sub-picosecond
changes of the block runs). The aperture search and the start of the PRBS7 transmitter are
therefore as they were before. KLU in the threshold and decision-instant decks, whose records
did not change, and the shorter ramp runs stay.
