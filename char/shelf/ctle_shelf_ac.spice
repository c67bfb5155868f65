* ctle_shelf AC response over every gdc2 code in both modes
* ------------------------------------------------------------------
* ctle_shelf_ac.spice  gain and input load of ctle_shelf
* ------------------------------------------------------------------
* Driven through 1 kohm per side from 1.35 V, loaded by three slicer inputs
* and their route (55 fF per side). DC is read at 100 kHz.
.include ../../../build/char/header_tt.spice
.include ../../../ip/ctle_shelf.spice

* ------------------------------------------------------------------ supplies and bias
Vdd    vdd   0     {vdd}
Vref   vddr  0     {vdd}
Iref   vddr  nb    50u
Rref   vddr  nb    1meg
XD     nb    nb    0     0     sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Vpd    pd    0     0

* ------------------------------------------------------------------ input through 1 kohm
Vcm    cm    0     1.35
Vip    sip   cm    dc 0 ac 0.5
Vin    sin   cm    dc 0 ac 0.5 180
Vmp    sip   sipm  0
Rsp    sipm  inp   1k
Rsn    sin   inn   1k

* ------------------------------------------------------------------ codes
Vb2    b2    0     0
Vb1    b1    0     0
Vb0    b0    0     0
Vhalf  half  0     0

* ------------------------------------------------------------------ shelf and load
X1     inp inn outp outn b2 b1 b0 half pd nb vdd 0 ctle_shelf
CLP    outp  0     45f
CLN    outn  0     45f
CWP    outp  0     10f
CWN    outn  0     10f

.control
set num_threads=1
op
let ocm_v = (v(outp) + v(outn))/2
let xcm_v = (v(x1.xp) + v(x1.xn))/2
let idd_ma = -1000*i(vdd)
let tail_ma = 1000*@m.x1.xmtp.msky130_fd_pr__nfet_01v8[id]
let inject_ma = 1000*@m.x1.xmjp.msky130_fd_pr__pfet_01v8_lvt[id]
echo "ocm_v = $&ocm_v"
echo "xcm_v = $&xcm_v"
echo "idd_ma = $&idd_ma"
echo "tail_ma = $&tail_ma"
echo "inject_ma = $&inject_ma"

* ------------------------------------------------------------------ input capacitance per side
alter vb2 dc = 1.8
ac lin 1 1e9 1e9
let cin_ff = 1e15*imag(i(vmp))/(2*pi*1e9*0.5)
echo "cin_ff = $&cin_ff"

* ------------------------------------------------------------------ every code, full then half rate
foreach half 0 1
  foreach code 0 1 2 3 4 5 6 7
    let supply = @vdd[dc]
    let rest = $code
    let level = (rest - 2*floor(rest/2))*supply
    alter vb0 dc = $&level
    let rest = floor(rest/2)
    let level = (rest - 2*floor(rest/2))*supply
    alter vb1 dc = $&level
    let rest = floor(rest/2)
    let level = rest*supply
    alter vb2 dc = $&level
    let level = $half*supply
    alter vhalf dc = $&level
    ac dec 20 1e5 1e10
    let gain = db(v(outp) - v(outn))
    meas ac gdc find gain at=1e5
    meas ac g500m find gain at=5e8
    meas ac g1g find gain at=1e9
    echo "half $half code $code dc_db = $&gdc g500m_db = $&g500m g1g_db = $&g1g"
  end
end
.endc
.end
