* ctle_shelf wake from pd, common-mode step and 1 GHz swing
* ------------------------------------------------------------------
* ctle_shelf_tran.spice  large-signal checks of ctle_shelf
* ------------------------------------------------------------------
* pd falls at 20 ns, the input common mode steps by 50 mV at 600 ns and a
* 1 GHz clock pattern of 300 mVppd starts at 800 ns. gdc2 code 7, full rate.
.include ../../../build/char/header_tt.spice
.include ../../../ip/ctle_shelf.spice

* ------------------------------------------------------------------ supplies and bias
Vdd    vdd   0     {vdd}
Vref   vddr  0     {vdd}
Iref   vddr  nb    50u
Rref   vddr  nb    1meg
XD     nb    nb    0     0     sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Vpd    pd    0     pwl(0 {vdd} 20n {vdd} 20.05n 0)

* ------------------------------------------------------------------ stimuli through 1 kohm
Vcm    cm0   0     1.35
Vstep  cm    cm0   pwl(0 0 600n 0 600.05n 0.05)
Vdp    sip   cm    pulse(-0.075 0.075 800n 50p 50p 450p 1n)
Vdn    sin   cm    pulse(0.075 -0.075 800n 50p 50p 450p 1n)
Rsp    sip   inp   1k
Rsn    sin   inn   1k

* ------------------------------------------------------------------ code 7, full rate
Vb2    b2    0     {vdd}
Vb1    b1    0     {vdd}
Vb0    b0    0     {vdd}
Vhalf  half  0     0

* ------------------------------------------------------------------ shelf and slicer load
X1     inp inn outp outn b2 b1 b0 half pd nb vdd 0 ctle_shelf
Clp    outp  0     55f
Cln    outn  0     55f

.control
set num_threads=1
tran 20p 900n
let cm_out = (v(outp) + v(outn)) / 2
let dout = v(outp) - v(outn)
meas tran cm_ready when cm_out=1.28 fall=1
meas tran cm_400n find cm_out at=400n
meas tran cm_590n find cm_out at=590n
meas tran cm_step_peak max cm_out from=600n to=700n
meas tran cm_700n find cm_out at=700n
meas tran swing_max max dout from=880n to=900n
meas tran swing_min min dout from=880n to=900n
meas tran supply avg i(Vdd) from=500n to=590n
.endc
.end
