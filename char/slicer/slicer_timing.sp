* slicer_data clock-to-q and energy per decision
* ------------------------------------------------------------------
* slicer_timing.sp  clock-to-q and energy of slicer_data
* ------------------------------------------------------------------
* Run from the project root. Swap the header for header_slow or header_fast.
.include build/char/header_tt.spice
.include ip/slicer_data.spice

* ------------------------------------------------------------------ parameters
.param vcm = 1.3
.param amp = 0.005

* ------------------------------------------------------------------ supply and clock
vsup  vdd  0    {vdd}
vck   ck   0    pulse(0 {vdd} 0.975n 60p 60p 440p 1n)
rck   ck   clk  100

* ------------------------------------------------------------------ inputs
* the sign alternates every cycle and changes 125 ps after the falling clock edge
vpin  pin  0    pulse({vcm+amp/2} {vcm-amp/2} 1.6n 50p 50p 950p 2n)
vnin  nin  0    pulse({vcm-amp/2} {vcm+amp/2} 1.6n 50p 50p 950p 2n)
rpin  pin  inp  1k
rnin  nin  inn  1k

* ------------------------------------------------------------------ slicer and deserialiser load
xdut  inp  inn  clk  q  qb  vdd  0  slicer_data
cq    q    0    5f
cqb   qb   0    5f

.control
set num_threads=1
tran 1p 9n
let half = v(vdd)[0]/2
meas tran clk_to_q_rise trig v(clk) val=$&half rise=5 targ v(q) val=$&half rise=1 td=4.9n
meas tran clk_to_q_fall trig v(clk) val=$&half rise=6 targ v(q) val=$&half fall=1 td=5.9n
meas tran supply_current avg i(vsup) from=3n to=7n
let energy_pj = -supply_current*1e-9*2*half*1e12
let rise_ps = clk_to_q_rise*1e12
let fall_ps = clk_to_q_fall*1e12
echo clk_to_q_rise_ps = $&rise_ps
echo clk_to_q_fall_ps = $&fall_ps
echo energy_per_decision_pj = $&energy_pj
.endc
.end
