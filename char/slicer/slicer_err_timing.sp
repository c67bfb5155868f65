* slicer_err clock-to-q at 5 mV
* ------------------------------------------------------------------
* slicer_err_timing.sp  clock-to-q of slicer_err at 5 mV
* ------------------------------------------------------------------
* Run from the project root. Swap the header for header_slow or header_fast.
.include build/char/header_tt.spice
.include ip/slicer_err.spice

* ------------------------------------------------------------------ parameters
.param vcm = {0.714*vdd}
.param amp = 0.005

* ------------------------------------------------------------------ supply and clock
vsup  vdd  0    {vdd}
vck   ck   0    pulse(0 {vdd} 0.975n 60p 60p 440p 1n)
rck   ck   clk  100

* ------------------------------------------------------------------ inputs and threshold
* the sign alternates every cycle and changes 125 ps after the falling clock edge
vpin  pin  0    pulse({vcm+amp/2} {vcm-amp/2} 1.6n 50p 50p 950p 2n)
vnin  nin  0    pulse({vcm-amp/2} {vcm+amp/2} 1.6n 50p 50p 950p 2n)
rpin  pin  inp  560
rnin  nin  inn  560
vth   th   0    {vcm}
rthp  th   vthp 300
rthn  th   vthn 300

* ------------------------------------------------------------------ slicer and deserialiser load
xdut  inp  inn  vthp vthn clk q vdd 0 slicer_err
cq    q    0    5f

.control
set num_threads=1
tran 1p 9n
let half = v(vdd)[0]/2
meas tran clk_to_q_rise trig v(clk) val=$&half rise=5 targ v(q) val=$&half rise=1 td=4.9n
meas tran clk_to_q_fall trig v(clk) val=$&half rise=6 targ v(q) val=$&half fall=1 td=5.9n
let rise_ps = clk_to_q_rise*1e12
let fall_ps = clk_to_q_fall*1e12
echo clk_to_q_rise_ps = $&rise_ps
echo clk_to_q_fall_ps = $&fall_ps
.endc
.end
