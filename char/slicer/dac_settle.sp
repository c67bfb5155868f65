* dac_ladder settling into slicer_err
* ------------------------------------------------------------------
* dac_settle.sp  dac_ladder code steps into a clocked slicer_err
* ------------------------------------------------------------------
* Run from the project root. Swap the header for header_slow or header_fast.
* Each figure is the threshold 8 ns after a code change less its value 7 ns later, in LSB,
* read just ahead of a clock edge, so the ladder's own kickback ripple is included.
.include build/char/header_tt.spice
.include ip/dac_ladder.spice
.include ip/slicer_err.spice

* ------------------------------------------------------------------ parameters
.param vcm = {0.714*vdd}
.param rangebit = 0

* ------------------------------------------------------------------ supply, bias and clock
vsup  vdd  0    {vdd}
vdac  vdda 0    {vdd}
ibias vdda nb   50u
xmd   nb   nb   0  0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vck   ck   0    pulse(0 {vdd} 0.975n 60p 60p 440p 1n)
rck   ck   clk  100

* ------------------------------------------------------------------ codes 0, 63, 0, 31, 32, 31
vc5   cs5  0    pwl(0 {0*vdd} 0.95n {0*vdd} 1n {1*vdd} 16.95n {1*vdd} 17n {0*vdd} 32.95n {0*vdd} 33n {0*vdd} 48.95n {0*vdd} 49n {1*vdd} 64.95n {1*vdd} 65n {0*vdd})
rc5   cs5  code5 200
vc4   cs4  0    pwl(0 {0*vdd} 0.95n {0*vdd} 1n {1*vdd} 16.95n {1*vdd} 17n {0*vdd} 32.95n {0*vdd} 33n {1*vdd} 48.95n {1*vdd} 49n {0*vdd} 64.95n {0*vdd} 65n {1*vdd})
rc4   cs4  code4 200
vc3   cs3  0    pwl(0 {0*vdd} 0.95n {0*vdd} 1n {1*vdd} 16.95n {1*vdd} 17n {0*vdd} 32.95n {0*vdd} 33n {1*vdd} 48.95n {1*vdd} 49n {0*vdd} 64.95n {0*vdd} 65n {1*vdd})
rc3   cs3  code3 200
vc2   cs2  0    pwl(0 {0*vdd} 0.95n {0*vdd} 1n {1*vdd} 16.95n {1*vdd} 17n {0*vdd} 32.95n {0*vdd} 33n {1*vdd} 48.95n {1*vdd} 49n {0*vdd} 64.95n {0*vdd} 65n {1*vdd})
rc2   cs2  code2 200
vc1   cs1  0    pwl(0 {0*vdd} 0.95n {0*vdd} 1n {1*vdd} 16.95n {1*vdd} 17n {0*vdd} 32.95n {0*vdd} 33n {1*vdd} 48.95n {1*vdd} 49n {0*vdd} 64.95n {0*vdd} 65n {1*vdd})
rc1   cs1  code1 200
vc0   cs0  0    pwl(0 {0*vdd} 0.95n {0*vdd} 1n {1*vdd} 16.95n {1*vdd} 17n {0*vdd} 32.95n {0*vdd} 33n {1*vdd} 48.95n {1*vdd} 49n {0*vdd} 64.95n {0*vdd} 65n {1*vdd})
rc0   cs0  code0 200
vr    range 0   {rangebit*vdd}

* ------------------------------------------------------------------ ladder and error slicer
xdac  code5 code4 code3 code2 code1 code0 range nb vthp vthn vdda 0 dac_ladder
vin   a    0    {vcm}
rinp  a    inp  560
rinn  a    inn  560
cinp  inp  0    100f
cinn  inn  0    100f
xerr  inp  inn  vthp vthn clk q vdd 0 slicer_err
cq    q    0    5f

.control
set num_threads=1
tran 10p 81n 0 25p
let threshold = v(vthp) - v(vthn)
let lsb = 0.3*(1 + v(range)[0]/v(vdd)[0])/63
meas tran dac_current avg i(vdac) from=2n to=80n
let dac_current_ua = -1e6*dac_current - 50
let dac_power_mw = 1e-3*dac_current_ua*v(vdd)[0]
echo dac_current_ua = $&dac_current_ua
echo dac_power_mw = $&dac_power_mw
meas tran s_up_full find threshold at=8.95n
meas tran f_up_full find threshold at=15.95n
let e_up_full = (s_up_full - f_up_full)/lsb
echo settle_error_up_full_lsb = $&e_up_full
meas tran s_down_full find threshold at=24.95n
meas tran f_down_full find threshold at=31.95n
let e_down_full = (s_down_full - f_down_full)/lsb
echo settle_error_down_full_lsb = $&e_down_full
meas tran s_up_half find threshold at=40.95n
meas tran f_up_half find threshold at=47.95n
let e_up_half = (s_up_half - f_up_half)/lsb
echo settle_error_up_half_lsb = $&e_up_half
meas tran s_carry_up find threshold at=56.95n
meas tran f_carry_up find threshold at=63.95n
let e_carry_up = (s_carry_up - f_carry_up)/lsb
echo settle_error_carry_up_lsb = $&e_carry_up
meas tran s_carry_down find threshold at=72.95n
meas tran f_carry_down find threshold at=79.95n
let e_carry_down = (s_carry_down - f_carry_down)/lsb
echo settle_error_carry_down_lsb = $&e_carry_down
.endc
.end
