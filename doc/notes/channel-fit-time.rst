Channel fit time
================

The bounded fit of the trace first took 100 to 200 s, because SciPy's exact trust-region solver
calls multi-threaded LAPACK, which slowed about a hundredfold on the loaded machine. The iterative
lsmr solver with 800 fit points takes about 4 s.
