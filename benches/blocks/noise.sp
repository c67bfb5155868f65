* front-end noise at the slicer inputs, @COUNT@ code pairs
* ------------------------------------------------------------------
* noise.sp  integrated output noise of pad, termination and CTLE
* ------------------------------------------------------------------
* The sparse solver is kept, because KLU returns wrong noise densities.
.include @HEADER@
.include @NETLIST@
.option sparse

* ------------------------------------------------------------------ supplies and bias
vvdd   vdd   0     {vdd}
iref   vdd   iref  100u
rref   vdd   iref  1meg
vpd    pd    0     0
vclk   clk   0     0

* ------------------------------------------------------------------ codes
@CODE_SOURCES@

* ------------------------------------------------------------------ source, channel impedance, coupling
vsrcp  srcp  0     dc 0 ac 0.5
vsrcn  srcn  0     dc 0 ac 0.5 180
rsrcp  srcp  cplp  50
rsrcn  srcn  cpln  50
ccplp  cplp  padp  1u
ccpln  cpln  padn  1u

* ------------------------------------------------------------------ front end and slicer load
@INSTANCES@
cwslp  slp   0     10f
cwsln  sln   0     10f

.control
set num_threads=1
@STEPS@
quit 0
.endc
.end
