* clock bench: even-to-odd spacing of clkbuf driven by pi at code 8
* ------------------------------------------------------------------
* clock.sp  clkbuf slicer clock spacing with real source and loads
* ------------------------------------------------------------------
* Code 8 weights the I and Q cells equally, where the interpolator's output
* is smallest and slowest, so the converter's input slope is at its lowest.

* ------------------------------------------------------------------ parameters
.param period     = 1n
.param edge       = 83p
.param source_ohm = 50
.param route      = 10f
.param deser_tree = 45f

* The AC couplings of clkbuf settle to 0.1 ps of spacing within 18 periods
* from the balanced start.
.csparam clock_level  = {vdd/2}
.csparam clock_period = {period}
.csparam measure_from = {18*period}
.csparam supply       = {vdd}

* ------------------------------------------------------------------ supplies and bias
vdd   vdd    0    {vdd}
vpi   vdd_pi 0    {vdd}
vcb   vdd_cb 0    {vdd}
vld   vdd_ld 0    {vdd}
iref  vdd    iref 100u
xbias iref pd nbias_ctle nbias_clk nbias_dac vcm vdd 0 rx_bias
vpd   pd     0    0

* ------------------------------------------------------------------ quadrature clocks
* Each source rests at mid-supply until its first edge, so the operating point
* starts the AC-coupled nodes of clkbuf near their running bias.
vclkip s_clkip 0 pwl(0 {vdd/2} {edge/2} {vdd/2} {edge} {vdd} {period/2} {vdd} {period/2+edge} 0 {period} 0 {period+edge} {vdd}) r={edge}
vclkin s_clkin 0 pwl(0 {vdd/2} {edge/2} {vdd/2} {edge} 0 {period/2} 0 {period/2+edge} {vdd} {period} {vdd} {period+edge} 0) r={edge}
vclkqp s_clkqp 0 pwl(0 {vdd/2} {period/4+edge/2} {vdd/2} {period/4+edge} {vdd} {period*3/4} {vdd} {period*3/4+edge} 0 {period*5/4} 0 {period*5/4+edge} {vdd}) r={period/4+edge}
vclkqn s_clkqn 0 pwl(0 {vdd/2} {period/4+edge/2} {vdd/2} {period/4+edge} 0 {period*3/4} 0 {period*3/4+edge} {vdd} {period*5/4} {vdd} {period*5/4+edge} 0) r={period/4+edge}
rclkip s_clkip clkip {source_ohm}
rclkin s_clkin clkin {source_ohm}
rclkqp s_clkqp clkqp {source_ohm}
rclkqn s_clkqn clkqn {source_ohm}

* ------------------------------------------------------------------ code 8
vselon  selon  0 {vdd}
vseloff seloff 0 0
vhalf   half   0 0

* ------------------------------------------------------------------ interpolator and clock buffer
xpi clkip clkin clkqp clkqn
+ seloff seloff seloff seloff seloff seloff seloff seloff
+ selon  selon  selon  selon  selon  selon  selon  selon
+ seloff seloff half nbias_clk outp outn vdd_pi 0 pi
xcb outp outn pd nbias_clk clk_e clk_o clk_x clk_d clkb_d vdd_cb 0 clkbuf

* ------------------------------------------------------------------ slicer loads
vinp  sin_p 0 {0.72*vdd + 0.05}
vinn  sin_n 0 {0.72*vdd - 0.05}
vthp  sth_p 0 {0.72*vdd + 0.1}
vthn  sth_n 0 {0.72*vdd - 0.1}
xeven sin_p sin_n clk_e de deb vdd_ld 0 slicer_data
xodd  sin_p sin_n clk_o do dob vdd_ld 0 slicer_data
xerr  sin_p sin_n sth_p sth_n clk_x ee vdd_ld 0 slicer_err

* ------------------------------------------------------------------ deserialiser load
* Its two clock inverters per phase, sized as XCT1 and XCT2 in deser, with the
* flip-flops and wire behind them lumped.
xdes_ckt1 clk_d  ckt1 vdd_ld 0 deser_inv wn=0.84 wp=1.26
xdes_ckt2 ckt1   ckt  vdd_ld 0 deser_inv wn=3.36 wp=5.04
xdes_ckc1 clkb_d ckc1 vdd_ld 0 deser_inv wn=0.84 wp=1.26
xdes_ckc2 ckc1   ckc  vdd_ld 0 deser_inv wn=3.36 wp=5.04
cdes_ckt  ckt    0 {deser_tree}
cdes_ckc  ckc    0 {deser_tree}

* ------------------------------------------------------------------ clock routes
cw_clk_e  clk_e  0 {route}
cw_clk_o  clk_o  0 {route}
cw_clk_x  clk_x  0 {route}
cw_clk_d  clk_d  0 {route}
cw_clkb_d clkb_d 0 {route}

* ------------------------------------------------------------------ run
.control
set num_threads=1
save v(clk_e) v(clk_o) v(clk_x) v(clk_d) v(clkb_d) i(vcb)
tran 10p 23n 0 20p
meas tran clkbuf_current avg i(vcb) from=18n to=22n
let clkbuf_power = -1e3*clkbuf_current*supply
echo clkbuf_power_mw = $&clkbuf_power
.endc
.include clock_spacing.inc

.end
