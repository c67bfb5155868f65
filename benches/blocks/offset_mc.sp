* @CELL@ offset Monte Carlo, @COUNT@ samples
* ------------------------------------------------------------------
* offset_mc.sp  slicer offsets from one fixed-seed mismatch draw
* ------------------------------------------------------------------
* Every slicer instance draws its own mismatch, so one deck holds all the samples.
* Each instance has its own trial input, and all are searched by bisection at once,
* once after a forced 0 and once after a forced 1 to cancel the latch's hysteresis.

* ------------------------------------------------------------------ models and mismatch
* The seed goes ahead of the header, because ngspice keeps the first .option seed it reads
* and the header carries one of its own.
.option seed=@SEED@
.include @HEADER@
.param MC_MM_SWITCH=1
.include @NETLIST@

* ------------------------------------------------------------------ supply and clock
vsup  vdd   0     {vdd}
vck   ck    0     @CLOCK@

* ------------------------------------------------------------------ prior, decided at 1 ns, then the trial at 2 ns
vcm   cm    0     {@VCM@}
vpr   pp    cm    pulse(-0.025 0 1.55n 50p 50p 10n 20n)
vprn  pn    cm    pulse(0.025 0 1.55n 50p 50p 10n 20n)
vth   thr   0     {@VCM@}

* ------------------------------------------------------------------ slicers and trial inputs
@INSTANCES@

.control
set num_threads=1
@CONTROL@
quit 0
.endc
.end
