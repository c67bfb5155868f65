* slicer_data kickback into a 1 kohm source
* ------------------------------------------------------------------
* slicer_kickback.sp  kickback of slicer_data through 1 kohm
* ------------------------------------------------------------------
* Run from the project root. Swap the header for header_slow or header_fast.
.include build/char/header_tt.spice
.include ip/slicer_data.spice

* ------------------------------------------------------------------ parameters
.param vcm = 1.3
.param amp = 0.02

* ------------------------------------------------------------------ supply and clock
vsup  vdd  0    {vdd}
vck   ck   0    pulse(0 {vdd} 0.975n 60p 60p 440p 1n)
rck   ck   clk  100

* ------------------------------------------------------------------ inputs through 1 kohm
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
let common = (v(inp) + v(inn) - v(pin) - v(nin))/2
let differential = v(inp) - v(inn) - v(pin) + v(nin)
meas tran common_low min common from=3n to=9n
meas tran common_high max common from=3n to=9n
meas tran differential_low min differential from=3n to=9n
meas tran differential_high max differential from=3n to=9n
let kick_common_mv = 1000*max(abs(common_low), abs(common_high))
let kick_differential_mv = 1000*max(abs(differential_low), abs(differential_high))
echo kick_common_mv = $&kick_common_mv
echo kick_differential_mv = $&kick_differential_mv
.endc
.end
