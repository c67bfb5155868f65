* slicer_err effective threshold behind dac_ladder at full scale
* ------------------------------------------------------------------
* threshold_gain.sp  effective threshold gain of slicer_err at code 63
* ------------------------------------------------------------------
* Run from the project root. The effective threshold is the input inp - inn at
* which q flips, found by bisection after a forced decision of each sign, and the
* gain is that threshold over vthp - vthn at the operating point.
.include build/char/header_tt.spice
.include ip/dac_ladder.spice
.include ip/slicer_err.spice

* ------------------------------------------------------------------ parameters
.param vcm  = {0.724*vdd}
.param vin  = 0
.param vpre = 0

* ------------------------------------------------------------------ supply, bias and clock
vsup  vdd  0    {vdd}
vdac  vdda 0    {vdd}
ibias vdda nb   50u
xmd   nb   nb   0  0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vck   ck   0    pulse(0 {vdd} 0.975n 60p 60p 440p 1n)
rck   ck   clk  100

* ------------------------------------------------------------------ code 63, range 0
vc5   code5 0   {vdd}
vc4   code4 0   {vdd}
vc3   code3 0   {vdd}
vc2   code2 0   {vdd}
vc1   code1 0   {vdd}
vc0   code0 0   {vdd}
vr    range 0   0

* ------------------------------------------------------------------ inputs through 660 ohm
* the first edge at 1 ns decides vpre, every later edge decides vin
vpin  pin  0    pwl(0 {vcm+vpre/2} 1.5n {vcm+vpre/2} 1.55n {vcm+vin/2})
vnin  nin  0    pwl(0 {vcm-vpre/2} 1.5n {vcm-vpre/2} 1.55n {vcm-vin/2})
rpin  pin  inp  660
rnin  nin  inn  660

* ------------------------------------------------------------------ ladder and error slicer
xdac  code5 code4 code3 code2 code1 code0 range nb vthp vthn vdda 0 dac_ladder
xerr  inp  inn  vthp vthn clk q vdd 0 slicer_err
cq    q    0    5f

.control
set num_threads=1

* ------------------------------------------------------------------ nominal threshold
* The search spans 0.5 to 1.5 times vthp - vthn, so a gain at either end means out of range.
* Each search step costs a whole transient of the ladder, so only full scale is searched.
op
let nominal = v(vthp) - v(vthn)
let prior_high = 2*nominal
let start_low = 0.5*nominal
let start_high = 1.5*nominal
set nominal_v = "$&nominal"
set prior_high = "$&prior_high"
set start_low = "$&start_low"
set start_high = "$&start_high"
destroy all

* ------------------------------------------------------------------ search after each forced decision
set total = 0
foreach prior -0.05 $prior_high
  alterparam vpre = $prior
  set lo = $start_low
  set hi = $start_high
  repeat 10
    let mid = ($lo + $hi)/2
    set trial = "$&mid"
    alterparam vin = $trial
    reset
    tran 5p 2.95n
    let last = length(v(q)) - 1
    let qlevel = v(q)[last]
    let level = v(vdd)[last]
    if qlevel > level/2
      set hi = $trial
    else
      set lo = $trial
    end
    destroy all
  end
  let sum = $total + ($lo + $hi)/2
  set total = "$&sum"
end

let threshold_mv = 500*$total
let nominal_mv = 1000*$nominal_v
let gain = threshold_mv/nominal_mv
echo nominal_mv = $&nominal_mv
echo threshold_mv = $&threshold_mv
echo gain = $&gain
.endc
.end
