The logic's setup slack at the slow Liberty corners
===================================================

The logic must meet 4 ns with a 5 % derate, early and late, at ss_100C_1v60, ss_n40C_1v60 and
ff_n40C_1v95 after the kit's stock OpenROAD flow. Hold, routing and antennas are met, but setup at
the two slow corners is not. Every figure below is the routed figure of the ``flow`` bench
(``benches/flow.py``), run on a copy of the tree that held the RTL of that attempt, with the
parasitics extracted again at each corner.

1. Cause
--------

At ss_n40C_1v60 a dfrtp_1 takes 0.82 to 0.87 ns from clock to Q and needs 0.36 ns of setup, and
the launch and capture branches of the routed tree differ by about 0.15 ns after reconvergence.
That leaves about 2.5 ns of the 4 ns period for logic, four to five cells of the kit. The first
logic had paths of 10 cells and more: the captured vote through the phase detector into the
phase register, 32-bit counters, wide sums in lock detect, signal detect and the PRBS checker,
and the host's read multiplexer between two ports. The review's run of that logic gave
-3.50 ns at ss_n40C_1v60 and -2.41 ns at ss_100C_1v60 on 290 endpoints.

Synthesis maps with the tt Liberty. The OR-type cells that abc prefers there are about three
times slower at ss_n40C_1v60, and timing repair after the tree resizes only within a cell's
footprint in this platform.

2. Attempts
-----------

The table below gives the worst setup slack and the failing endpoints of each attempt.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Attempt
     - ss_n40C_1v60
     - ss_100C_1v60
     - ff_n40C_1v95
     - Cells placed
   * - Review's run of the first logic
     - -3.50 ns, 290
     - -2.41 ns
     - not given
     - 4,707
   * - 1. Registered vote, split timers and counts
     - -1.739 ns, 222
     - -1.305 ns, 136
     - +0.824 ns
     - 3,922
   * - 2. Registered host port, one-hot sequencer
     - -1.192 ns, 156
     - -0.467 ns, 42
     - +0.825 ns
     - 4,175
   * - 3a. Loop filter steps in narrow forms, read two cycles after the address
     - -1.070 ns, 121
     - -0.493 ns, 65
     - +0.670 ns
     - 4,138
   * - 3b. Phase register's upper bits plus and minus one kept as registers
     - -0.959 ns, 108
     - -0.407 ns, 54
     - +0.639 ns
     - 4,125

1. The vote is registered, and during its cycle the loop filter forms the next phase and the
   interpolator lines for each of the three votes, so the registered vote only selects. The lines
   of each candidate are moved from the line register itself, not decoded from its sum. Step
   time-outs count in a 4-bit low part with flags set a cycle ahead, the training count in 6-bit
   parts with registered carries, lock detect and the PRBS checker in split counts, and signal
   detect keeps three running margins whose signs it reads. A simulation beside the RTL before
   the change, 16 streams of 300,000 cycles with training, idle, retraining and a rate change,
   gave the same lines, analog outputs and words on every cycle. The worst path then ran from
   reg_addr through the read multiplexer to reg_rdata (-1.74 ns), then the sequencer's state
   decode into its timer (-1.32 ns) and the loop filter's lines (-1.25 ns).
2. Every host input is registered at the port, so a write acts a cycle later, and the read data
   is registered. The sequencer is one-hot with registered next-pair flags, and the step timer
   loads a length looked up in two registered steps, so every step still lasts exactly its
   length. The sequencer's failing endpoints fell from 103 to 72.
3. The loop filter keeps its steps as flags and small counts and the phase register's upper five
   bits plus and minus one as registers, so no candidate has a carry chain, and the phase
   detector forms its neighbour differences ahead of its own capture flops. A one-cycle read was
   then the worst path at -1.07 ns, so the read multiplexer takes the registered address and a
   read is valid two cycles after its address. The same simulation against the RTL before
   attempt 1 again gave no difference in lines, analog outputs or words. Training on the model
   with the nominal set and the tt, slow and fast sets of a clean-clone CI run found the same
   codes as before attempt 1, except that the PHASE register, now read a cycle later, held
   code 42 for 43 at fast at the end of training, with the same lines on every cycle.

A fourth run of attempt 3b's RTL with timing repair free to change footprints
(``MATCH_CELL_FOOTPRINT=0`` on the flow's command line) reached -1.14 ns at global routing
against -1.16 ns with the platform's setting, so it was stopped there and the flow keeps the
platform's setting. A tighter period for abc (1.2 ns for 2.0 ns) gave the same netlist.

3. What is left
---------------

In the best run the loop filter holds 64 of the 108 failing endpoints at ss_n40C_1v60. The
phase register's lowest bit drives so many candidates that about 1 ns of buffers stands ahead
of the paths into the lines and the upper bits, and a mux4_2 there takes 1.35 ns. Lock detect's
bound compare (-0.51 ns), dLev's code steps (-0.43 ns) and the PRBS checker (-0.32 ns) follow.
The next step is a copy of the phase register for each group of candidates, so that no bit of
it drives more than a few cells, and mapping with the slow Liberty, which the stock flow does
not offer. The row ``flow_setup`` stays in ``signoff/pending`` with the best figure until then.
