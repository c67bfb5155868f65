* dac_ladder full-scale steps into a clocked slicer_err
* ------------------------------------------------------------------
* ladder_settle.sp  full-scale code steps of the threshold ladder
* ------------------------------------------------------------------
* Codes 0 to 63 at 2 ns and back to 0 at 16 ns, at both range settings. The threshold
* is read at every rising clock edge, where the error slicer decides, so its own
* kickback ripple is part of the settling.
.include @HEADER@
.include @NETLIST@

* ------------------------------------------------------------------ supply, bias and clock
vsup  vdd   0     {vdd}
iref  vdd   iref  100u
rref  vdd   iref  1meg
vpd   pd    0     0
vck   ck    0     pulse(0 {vdd} 0.975n 60p 60p 440p 1n)
rck   ck    clk   100

* ------------------------------------------------------------------ codes and range
@CODE_SOURCES@
vrng  rng_s 0     0
rrng  rng_s range 200

* ------------------------------------------------------------------ ladder, bias and error slicer
@INSTANCES@
vin   a     0     {@VCM@}
rinp  a     inp   660
rinn  a     inn   660
cq    q     0     5f
cwvp  vthp  0     5f
cwvn  vthn  0     5f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 5p @STOP@ 0 20p
linearize
wrdata @OUTPUT0@ v(vthp) v(vthn) v(clk)
destroy all
alter vrng dc = @VDD@
tran 5p @STOP@ 0 20p
linearize
wrdata @OUTPUT1@ v(vthp) v(vthn) v(clk)
quit 0
.endc
.end
