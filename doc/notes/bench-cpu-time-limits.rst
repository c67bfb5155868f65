Simulator limits on CPU time
============================

The first clean-clone run with the kickback bench and the half-speed model runs failed every
model and lane bench: the interpolator's phase table passed its 900 s time-out and the kickback
pattern's clocked run its 1200 s one. Both need two to five CPU-minutes. The machine was running
the three lanes, the three model benches and the kickback benches at once, together with three
design runs outside CI, and the load reached 40 on 8 cores, so the wall clock ran many times
faster than each simulator's CPU time.

Every ngspice run of the benches and every logic simulation of the training is now started with
RLIMIT_CPU at its limit, and its wall time is not limited. A run that loops still stops, with a
message that names its CPU limit, and a busy machine can no longer fail a bench. The benches'
own limits in the signoff configuration, which are wall time, were raised for the longer model
bench (lane 150, model 120, kickback 45 and threshold 30 minutes).
