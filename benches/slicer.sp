* slicer offset bench: input-referred offset of slicer_data
* ------------------------------------------------------------------
* slicer.sp  input-referred offset of the data slicer
* ------------------------------------------------------------------
* The offset is the differential input inp - inn at which the decision flips,
* so a slicer that needs a positive input to return q = 1 has a positive offset.
* Two binary searches are run, one after a forced 0 and one after a forced 1,
* and their mean is printed, which removes the slicer's small hysteresis.

* ------------------------------------------------------------------ parameters
.param vcm  = {0.724*vdd}
.param vin  = 0
.param vpre = -0.05

* ------------------------------------------------------------------ supply and clock
* The clock is a ramp with the 20-80 % time of the lane's slicer clocks at tt (clock_rise_ps of
* the interpolator bench). Driving the slicer through pi and clkbuf instead cost 14 CPU-s a
* search step, about 80 CPU-min for the 20 samples.
.param clock_rise = 97p
.param clock_ramp = {clock_rise/0.6}
vsup  vdd   0     {vdd}
vck   ck    0     pulse(0 {vdd} {1n-clock_ramp/2} {clock_ramp} {clock_ramp} {500p-clock_ramp} 1n)
rck   ck    clk   100

* ------------------------------------------------------------------ inputs
* first edge at 1 ns decides vpre, second edge at 2 ns decides vin
vpin  pin   0     pwl(0 {vcm+vpre/2} 1.5n {vcm+vpre/2} 1.55n {vcm+vin/2} 3n {vcm+vin/2})
vnin  nin   0     pwl(0 {vcm-vpre/2} 1.5n {vcm-vpre/2} 1.55n {vcm-vin/2} 3n {vcm-vin/2})
rpin  pin   inp   1k
rnin  nin   inn   1k

* ------------------------------------------------------------------ slicer and deserialiser load
xdut  inp   inn   clk  q  qb  vdd  0  slicer_data
cq    q     0     5f
cqb   qb    0     5f

.control
set num_threads=1
set total = 0
foreach prior -0.05 0.05
  alterparam vpre = $prior
  set lo = -0.04
  set hi = 0.04
  repeat 9
    let mid = ($lo + $hi)/2
    set trial = "$&mid"
    alterparam vin = $trial
    reset
    tran 2p 2.95n
    let last = length(v(q)) - 1
    let qlevel = v(q)[last]
    let supply = v(vdd)[last]
    if qlevel > supply/2
      set hi = $trial
    else
      set lo = $trial
    end
    destroy all
  end
  let sum = $total + ($lo + $hi)/2
  set total = "$&sum"
end
let offset_mv = 500*$total
echo offset_mv = $&offset_mv
.endc
.end
