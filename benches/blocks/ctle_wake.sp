* CTLE wake from pd, codes @GDC@ and @GDC2@
* ------------------------------------------------------------------
* ctle_wake.sp  CTLE output after the release of pd
* ------------------------------------------------------------------
* A 500 MHz square of 100 mV at the pads runs throughout. pd falls at @RELEASE@ and the
* output's common mode and swing are followed until they settle.
.include @HEADER@
.include @NETLIST@

* ------------------------------------------------------------------ supplies and bias
vvdd   vdd   0     {vdd}
iref   vdd   iref  100u
rref   vdd   iref  1meg
vpd    pd_s  0     pwl(0 {vdd} @RELEASE@ {vdd} @RELEASE_END@ 0)
rpd    pd_s  pd    1k
vclk   clk   0     0

* ------------------------------------------------------------------ codes
@CODE_SOURCES@

* ------------------------------------------------------------------ source, channel impedance, coupling
vsrcp  srcp  0     pulse(-0.1 0.1 0.9n 100p 100p 0.9n 2n)
vsrcn  srcn  0     pulse(0.1 -0.1 0.9n 100p 100p 0.9n 2n)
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
set wr_singlescale
set wr_vecnames
tran 20p @STOP@ 0 50p
linearize
wrdata @OUTPUT@ v(slp) v(sln)
quit 0
.endc
.end
