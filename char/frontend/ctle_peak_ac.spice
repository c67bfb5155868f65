* ctle_peak AC response over every gdc code in both modes
* ------------------------------------------------------------------
* ctle_peak_ac.spice  gain of ctle_peak over codes and modes
* ------------------------------------------------------------------
* gdc is read at 1 MHz, which lies below the lowest zero (about 60 MHz).
.include ../../../build/char/header_tt.spice
.include ../../../ip/ctle_peak.spice
.include ../../../ip/rx_bias.spice

* ------------------------------------------------------------------ supplies and bias
Vdd    vdd   0     {vdd}
Vss    vss   0     0
Iref   vdd   iref  100u
Rref   vdd   iref  1meg
Vpd    pd    0     0
Xbias  iref pd nbias_ctle nbias_clk nbias_dac vcm vdd vss rx_bias

* ------------------------------------------------------------------ input, 25 ohm source
Vip    sip   vcm   dc 0 ac 0.5
Vin    sin   vcm   dc 0 ac 0.5 180
Rsp    sip   inp   25
Rsn    sin   inn   25

* ------------------------------------------------------------------ codes
Vg4    gdc4  0     0
Vg3    gdc3  0     0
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
let supply = @vdd[dc]
op
let ocm_v = (v(outp) + v(outn))/2
let idd_ma = 1000*(-i(vdd) - 100e-6)
echo "ocm_v = $&ocm_v"
echo "idd_ma = $&idd_ma"

* ------------------------------------------------------------------ every code, full then half rate
set first = 1
set stepmax = 0
set stepmin = 100
set diffmax = 0
set g1gmin = 100
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  let supply = @vdd[dc]
  let rest = $code
  let bit = rest - 2*floor(rest/2)
  let level = bit*supply
  alter vg0 dc = $&level
  let rest = floor(rest/2)
  let bit = rest - 2*floor(rest/2)
  let level = bit*supply
  alter vg1 dc = $&level
  let rest = floor(rest/2)
  let bit = rest - 2*floor(rest/2)
  let level = bit*supply
  alter vg2 dc = $&level
  let rest = floor(rest/2)
  let bit = rest - 2*floor(rest/2)
  let level = bit*supply
  alter vg3 dc = $&level
  let rest = floor(rest/2)
  let level = rest*supply
  alter vg4 dc = $&level

  alter vhalf dc = 0
  ac dec 20 1e6 4e9
  let gain = db(v(outp) - v(outn))
  meas ac gdc find gain at=1e6
  meas ac g1g find gain at=1e9
  let boostf = g1g - gdc
  set gdcf = "$&gdc"
  set g1gf = "$&g1g"
  set boostfv = "$&boostf"
  let supply = @vdd[dc]
  alter vhalf dc = $&supply
  ac dec 20 1e6 4e9
  let gain = db(v(outp) - v(outn))
  meas ac gdch find gain at=1e6
  meas ac g500m find gain at=500e6
  let boosth = g500m - gdch
  let diff = abs(boosth - $boostfv)
  echo "code $code gdc $gdcf g1g $g1gf boost1g $boostfv half gdc $&gdch g500m $&g500m boost500m $&boosth"

  if $first = 1
    set gdc0 = "$gdcf"
    set first = 0
  else
    let step = $prev - $gdcf
    if step > $stepmax
      set stepmax = "$&step"
    end
    if step < $stepmin
      set stepmin = "$&step"
    end
  end
  set prev = "$gdcf"
  if diff > $diffmax
    set diffmax = "$&diff"
  end
  if $g1gf < $g1gmin
    set g1gmin = "$g1gf"
  end
  set boostf31 = "$boostfv"
  set boosth31 = "$&boosth"
end

* ------------------------------------------------------------------ figures
let range = $gdc0 - $prev
echo "gdc_range_db = $&range"
echo "gdc_step_max_db = $stepmax"
echo "gdc_step_min_db = $stepmin"
echo "gain_1g_min_db = $g1gmin"
echo "boost_1g_code31_db = $boostf31"
echo "boost_500m_half_code31_db = $boosth31"
echo "half_boost_mismatch_max_db = $diffmax"
.endc
.end
