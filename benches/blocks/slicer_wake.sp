* slicer wake from pd through the interpolator and clock buffer
* ------------------------------------------------------------------
* slicer_wake.sp  first correct decisions after the release of pd
* ------------------------------------------------------------------
* The slicers decide a negative input until pd rises at @IDLE@. The input turns
* positive while they are idle, so each holds a wrong decision until its clock returns
* after pd falls at @RELEASE@.
.include @HEADER@
.include @NETLIST@

* ------------------------------------------------------------------ supplies and bias
vvdd   vdd   0     {vdd}
iref   vdd   iref  100u
rref   vdd   iref  1meg
vpd    pd_s  0     pwl(0 0 @IDLE@ 0 @IDLE_END@ {vdd} @RELEASE@ {vdd} @RELEASE_END@ 0)
rpd    pd_s  pd    1k
vhalf  half  0     0

* ------------------------------------------------------------------ quadrature clocks, 50 ohm
@CLOCKS@

* ------------------------------------------------------------------ interpolator code
@CODE_SOURCES@

* ------------------------------------------------------------------ slicer input from the shelf's load
vinp   sinp  0     pwl(0 {@VCM@ - 0.01} @SWAP@ {@VCM@ - 0.01} @SWAP_END@ {@VCM@ + 0.01})
vinn   sinn  0     pwl(0 {@VCM@ + 0.01} @SWAP@ {@VCM@ + 0.01} @SWAP_END@ {@VCM@ - 0.01})
rinp   sinp  slp   560
rinn   sinn  sln   560
vthr   thr   0     {@VCM@}
rthp   thr   vthp  1k
rthn   thr   vthn  1k

* ------------------------------------------------------------------ clock path and slicers
@INSTANCES@
cwslp  slp   0     10f
cwsln  sln   0     10f
@CLOCK_LOADS@

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 10p @STOP@ 0 20p
linearize
wrdata @OUTPUT@ @VECTORS@
quit 0
.endc
.end
