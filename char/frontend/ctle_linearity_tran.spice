* ------------------------------------------------------------------
* ctle_linearity_tran.spice  large-signal gain of the whole CTLE
* ------------------------------------------------------------------
* A 1 GHz sine at the pads, codes 31 and 7, slicers in reset. The fundamental
* from pads to slicer inputs is taken from the last period of 24 ns, once at
* +-10 mV and once at about +-300 mV differential at the pads.
.include ../../../build/char/header_tt.spice
.include ../../../ip/rx_pad.spice
.include ../../../ip/rx_term.spice
.include ../../../ip/rx_bias.spice
.include ../../../ip/ctle_peak.spice
.include ../../../ip/ctle_shelf.spice
.include ../../../ip/slicer_data.spice

* ------------------------------------------------------------------ supplies and bias
Vdd    vdd   0     {vdd}
Iref   vdd   iref  100u
Rref   vdd   iref  1meg
Vpd    pd    0     0
Vclk   clk   0     0

* ------------------------------------------------------------------ codes 31 and 7
Vg4    gdc4  0     {vdd}
Vg3    gdc3  0     {vdd}
Vg2    gdc2  0     {vdd}
Vg1    gdc1  0     {vdd}
Vg0    gdc0  0     {vdd}
Vh2    gdc2_2 0    {vdd}
Vh1    gdc2_1 0    {vdd}
Vh0    gdc2_0 0    {vdd}
Vhalf  half  0     0

* ------------------------------------------------------------------ 50 ohm source, AC coupled
Vsp    srcp  0     sin(0 0.01 1e9 0 0 0)
Vsn    srcn  0     sin(0 0.01 1e9 0 0 180)
Rsp    srcp  cplp  50
Rsn    srcn  cpln  50
Ccp    cplp  padp  1u
Ccn    cpln  padn  1u

* ------------------------------------------------------------------ lane front end
Xpadp  padp inp vdd 0 rx_pad
Xpadn  padn inn vdd 0 rx_pad
Xterm  inp inn vcm vdd 0 rx_term
Xbias  iref pd nbias_ctle nbias_clk nbias_dac vcm vdd 0 rx_bias
Xpeak  inp inn midp midn gdc4 gdc3 gdc2 gdc1 gdc0 half pd nbias_ctle vdd 0 ctle_peak
Xshelf midp midn slp sln gdc2_2 gdc2_1 gdc2_0 half pd nbias_ctle vdd 0 ctle_shelf
Xsl0   slp sln clk q0 qb0 vdd 0 slicer_data
Xsl1   slp sln clk q1 qb1 vdd 0 slicer_data
Xsl2   slp sln clk q2 qb2 vdd 0 slicer_data
CWP    slp   0     10f
CWN    sln   0     10f

.control
set num_threads=1

* ------------------------------------------------------------------ small signal
tran 2p 24n 20n
let phase = 2*pi*1e9*time
let ic = (v(padp) - v(padn))*cos(phase)
let is = (v(padp) - v(padn))*sin(phase)
let oc = (v(slp) - v(sln))*cos(phase)
let os = (v(slp) - v(sln))*sin(phase)
meas tran icm integ ic from=23n to=24n
meas tran ism integ is from=23n to=24n
meas tran ocm integ oc from=23n to=24n
meas tran osm integ os from=23n to=24n
let in_amp = 2e9*sqrt(icm^2 + ism^2)
let gain = db(sqrt(ocm^2 + osm^2)/sqrt(icm^2 + ism^2))
echo "pad_amplitude_small_v = $&in_amp"
echo "gain_small_db = $&gain"
set small_db = "$&gain"

* ------------------------------------------------------------------ source set for 300 mV at the pads
let amp = 0.01*0.3/in_amp
set amp = "$&amp"
destroy all
alter @vsp[sin] = [ 0 $amp 1e9 0 0 0 ]
alter @vsn[sin] = [ 0 $amp 1e9 0 0 180 ]
tran 2p 24n 20n
let phase = 2*pi*1e9*time
let ic = (v(padp) - v(padn))*cos(phase)
let is = (v(padp) - v(padn))*sin(phase)
let oc = (v(slp) - v(sln))*cos(phase)
let os = (v(slp) - v(sln))*sin(phase)
meas tran icm integ ic from=23n to=24n
meas tran ism integ is from=23n to=24n
meas tran ocm integ oc from=23n to=24n
meas tran osm integ os from=23n to=24n
let in_amp = 2e9*sqrt(icm^2 + ism^2)
let gain = db(sqrt(ocm^2 + osm^2)/sqrt(icm^2 + ism^2))
let drop = $small_db - gain
echo "pad_amplitude_large_v = $&in_amp"
echo "gain_large_db = $&gain"
echo "compression_db = $&drop"
.endc
.end
