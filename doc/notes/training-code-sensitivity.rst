Trained codes moved by sub-picosecond changes of the block runs
===============================================================

To cut the CPU time of CI, three block runs of the model and lane benches were made cheaper in
ways that moved their figures by far less than any budget: the slicer aperture search (one
ngspice session with a narrow first bracket, one clocked decision ahead of the judged one and a
3 ps largest step), the start of the transmitter in the kickback pattern runs (0.33 ps earlier,
so that its breakpoints meet the clock sources' corners), and the deserialiser latency run
(50 ps largest step). The apertures moved by 0.05 to 0.22 ps, the kickback line's offset by
0.005 to 0.16 mV and its compression by 0.0004 at most, and the latency by 0.4 to 4.2 ps (the
notes on the slicer block runs and on the deserialiser latency run give the tables).

In the clean-clone CI run on the commit that carried these changes, the logic trained on the
model found other codes at every corner, because its coarse-to-fine CTLE search and the
threshold search compare figures that these parameters shift. The table below sets the codes
and the lane's figures of that run beside those of the run before it.

.. list-table::
   :header-rows: 1
   :widths: 22 26 26 26

   * - Figure
     - tt
     - slow
     - fast
   * - Codes before (gDC, gDC2, DAC, interpolator)
     - 9, 2, 40, 3
     - 9, 0, 53, 60
     - 11, 0, 31, 43
   * - Codes with the changed runs
     - 12, 0, 40, 3
     - 9, 0, 53, 58
     - 11, 4, 30, 40
   * - model_agreement
     - 3.9 %
     - 22.0 % (limit 20 %)
     - 6.7 %
   * - Error bits at odds at the decision instant
     - 1
     - 1
     - 0
   * - Error bits high among even samples of a 1
     - 11.7 %
     - 41.6 %
     - 51.2 %

The locked row ``model_agreement`` and the project row ``error_bit_agreement`` failed, so the
three changes were taken out again and the runs are as they were. The changes that leave every
figure unchanged stay: KLU in the lane, interpolator and threshold decks (phases within
1e-6 ps, thresholds within 0.001 mV, every lane decision identical), the interpolator table
without its pd window where no idle row reads it, the kickback ramp runs stopped once the ramp
has left the judged span, and the lane's block simulations without the termination check and
the ramp runs, which give figures of the model bench alone.

The trained codes, and with them the lane's figures at those codes, therefore depend on block
figures below their own accuracy. A lane at slow with the interpolator two codes from the one
trained before reads a model eye 22 % taller than its own. This sensitivity stands open in
``signoff/pending`` (``training-code-sensitivity``).

Training alone with the phases shifted
--------------------------------------

To see how near the training lies to a tie, the lane's own model parameters of the last
clean-clone CI run (``blocks/parameters.pkl`` of each corner's lane bench) were loaded and
every interpolator phase of the even, odd and error tables was moved by +0.1 ps or -0.1 ps,
with nothing else changed. The logic was then trained with preset B on each set
(``model_bench.train_codes``, the lane bench's one training), nine runs in all. No ngspice run
was involved, so the table shows the training alone.

.. list-table::
   :header-rows: 1
   :widths: 22 26 26 26

   * - Phases moved by
     - tt (gDC, gDC2, DAC, interpolator)
     - slow
     - fast
   * - 0 (as in CI)
     - 9, 2, 40, 3
     - 9, 0, 53, 60
     - 11, 0, 31, 43
   * - -0.1 ps
     - 9, 2, 40, 3
     - 9, 0, 53, 60
     - 12, 0, 31, 44
   * - +0.1 ps
     - 12, 0, 40, 4
     - 9, 0, 53, 59
     - 12, 0, 31, 43

A tenth of a picosecond, about a third of the interpolator table's own settling error (note on
the interpolator phase table's CPU time), moves the CTLE codes at tt and at fast. At tt the
search switches between the same two settings (9, 2 and 12, 0) that the changed block runs gave
above, so two CTLE settings score within the search's resolution of each other there. Any
change of a block run that the model reads, however small, is therefore a change of the lane's
codes at some corner, and has to be judged by a whole lane run at every corner.
