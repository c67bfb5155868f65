* ctle_peak wake from pd, common-mode step and 1 GHz swing
* ------------------------------------------------------------------
* ctle_peak_tran.spice  large-signal checks of ctle_peak
* ------------------------------------------------------------------
* pd falls at 20 ns, the input common mode steps by 50 mV at 600 ns and a
* 1 GHz clock pattern of 100 mVppd starts at 800 ns. Code 24, full rate.
.include ../../../build/char/header_tt.spice
.include ../../../ip/ctle_peak.spice
.include ../../../ip/rx_bias.spice

* ------------------------------------------------------------------ supplies and bias
Vdd    vdd   0     {vdd}
Vss    vss   0     0
Vref   vddr  0     {vdd}
Iref   vddr  iref  100u
Rref   vddr  iref  1meg
Vpd    pd    0     pwl(0 {vdd} 20n {vdd} 20.05n 0)
Xbias  iref pd nbias_ctle nbias_clk nbias_dac vcm vdd vss rx_bias

* ------------------------------------------------------------------ stimuli through 25 ohm
Vstep  cm    vcm   pwl(0 0 600n 0 600.05n 0.05)
Vdp    sip   cm    pulse(0 0.05 800n 50p 50p 450p 1n)
Vdn    sin   cm    pulse(0 -0.05 800n 50p 50p 450p 1n)
Rsp    sip   inp   25
Rsn    sin   inn   25

* ------------------------------------------------------------------ code 24
Vg4    gdc4  0     {vdd}
Vg3    gdc3  0     {vdd}
Vg2    gdc2  0     0
Vg1    gdc1  0     0
Vg0    gdc0  0     0
Vhalf  half  0     0

* ------------------------------------------------------------------ stage and shelf-input load
Xpeak  inp inn outp outn gdc4 gdc3 gdc2 gdc1 gdc0 half pd nbias_ctle vdd vss ctle_peak
CLP    outp  vss   30f
CLN    outn  vss   30f
CWP    outp  vss   10f
CWN    outn  vss   10f

.control
set num_threads=1
tran 10p 830n
let ocm = (v(outp) + v(outn))/2
let od = v(outp) - v(outn)
let idd = -i(vdd)
meas tran idd_pd_ua avg idd from=10n to=19n
meas tran ocm_final_v avg ocm from=500n to=590n
let band = ocm_final_v + 0.01
meas tran t_wake when ocm=band fall=last from=20n to=590n
let wake_ns = 1e9*(t_wake - 20e-9)
meas tran ocm_stepped_v avg ocm from=700n to=790n
let cm_shift_mv = 1000*(ocm_stepped_v - ocm_final_v)
meas tran od_max max od from=820n to=830n
meas tran od_min min od from=820n to=830n
let swing_1g_vppd = od_max - od_min
let idd_pd_ua = 1e6*idd_pd_ua
echo "idd_pd_ua = $&idd_pd_ua"
echo "wake_ns = $&wake_ns"
echo "ocm_final_v = $&ocm_final_v"
echo "cm_shift_mv = $&cm_shift_mv"
echo "swing_1g_vppd = $&swing_1g_vppd"
.endc
.end
