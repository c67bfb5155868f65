Deserialiser latency run and its time step
==========================================

The model and lane benches take the deserialiser's latency from the bit-true deserialiser
bench, 96 bits through the transistor deserialiser at 1 GHz clocks (2 GHz at half speed). Its
deck gave ``tran 10p STOP`` with no largest step, so ngspice capped every step at 10 ps, the
smallest of the print step and a fiftieth of the run. About 6,000 time points of 3.5 Newton
iterations each made it one of the dearest block runs of the model bench (71 CPU-s at tt,
108 CPU-s at half speed), although the deserialiser holds only about 200 transistors.

A largest step of 50 ps was tried, leaving the simulator's own error control to place the
edges. Each corner and rate was run once both ways with ``decks.deser_latency_ns`` on the tt,
slow and fast kit headers and the schematic deserialiser, two runs side by side on a machine
loaded to about 9 by other runs, so the CPU figures compare only within one row.

.. list-table::
   :header-rows: 1
   :widths: 22 20 20 19 19

   * - Corner and rate
     - Latency, 10 ps steps
     - Latency, 50 ps largest
     - CPU-s, 10 ps
     - CPU-s, 50 ps
   * - tt, 2 GBd
     - 6.9311 ns
     - 6.9331 ns
     - 71.1
     - 38.7
   * - tt, 1 GBd
     - 13.4310 ns
     - 13.4329 ns
     - 107.6
     - 43.6
   * - slow, 2 GBd
     - 7.0574 ns
     - 7.0588 ns
     - 56.2
     - 24.0
   * - slow, 1 GBd
     - 13.5573 ns
     - 13.5615 ns
     - 85.8
     - 37.4
   * - fast, 2 GBd
     - 6.8307 ns
     - 6.8303 ns
     - 66.6
     - 48.7
   * - fast, 1 GBd
     - 13.3306 ns
     - 13.3303 ns
     - 132.3
     - 64.4

The latency moved by 4.2 ps at most, against the 3.5 to 6.5 ns window within which the logic
takes a word, and every word of every run was received without error.

The change was taken out again. Together with the changes of the aperture search and the
kickback pattern's start, its 2 ps moved the codes that the logic trains on the model, and the
lane at those codes missed two rows (note on the trained codes moved by sub-picosecond changes
of the block runs). The deserialiser latency run keeps its 10 ps steps.
