Icarus spent most of a training in the PRBS checker
===================================================

The first closed-loop training test took about 15 s for 24,000 cycles, and a plain Icarus bench
of rx_logic with random inputs ran 40,000 cycles in 15 s. The PRBS checker alone took 14 s of
that. Its always_comb blocks filled the received stream bit by bit in loops, and Icarus made
each block sensitive to the whole vector it wrote, so the block ran again on its own results.
The checker, the phase detector, dLev, the eye search and the decoder are now written as
vector assigns and loop-free functions, and the same bench runs in about 5 s.
