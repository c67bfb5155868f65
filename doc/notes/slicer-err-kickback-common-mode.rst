Error-slicer threshold pair outside the kicked common mode
==========================================================

The ladder's followers held vthp and vthn on 128 fF capacitors, while the three slicers' input
pairs pulled the shared slicer inputs down by about 200 mV at each clock edge. The threshold pair
therefore decided about 120 mV above the data pair at tt, and the effective threshold came out at
1.1 to 1.4 times the DAC value in benches/threshold.py.

Charge-cancelling dummies were tried first in the same testbench at tt: an nfet_01v8 of half the
input width on each slicer input, with source and drain on the slicer clock. They released their
charge during the clock edge, before the tail pulled the input pairs on, so the inputs saw an
early upward step and then the same downward kick (157 mV), and the dummies were dropped.

slicer_err now ties vthp and vthn to both of its data inputs through four equal capacitors of about
25 fF, so the common-mode kick reaches the threshold pair as well, and a capacitor from vthp to vthn
in dac_ladder holds their difference. The kick also compresses the differential at the slicer
inputs by about 20 % at the decision instant, more than at vthp and vthn, which the narrower
threshold pair (15 um against 18 um) offsets.

Capacitors from vthp and vthn to vss trim the threshold pair's own kick. At 32 fF they left vthp and
vthn 40 mV above the data inputs early in the decision at tt and fast, and without them vthp and
vthn fell 38 to 49 mV below the data inputs late in the decision at the top code of range 1. They
are 12.5 fF now.

The figures above come from the testbench with 50 ps clock edges and a fixed window 10 to 40 ps
after the clock's mid-crossing. With edges like those that clkbuf delivers (240 ps from 0 to
100 %) and the window taken just before the error slicer regenerates, the final circuit measures
13 to 23 mV of common-mode difference at slow, tt and fast.
