* ------------------------------------------------------------------
* rx_lane.spice  receive lane top, wiring only
* ------------------------------------------------------------------
.subckt rx_lane padp padn iref pd
+ gdc4 gdc3 gdc2 gdc1 gdc0 gdc2_2 gdc2_1 gdc2_0 half
+ dac5 dac4 dac3 dac2 dac1 dac0 range
+ sel15 sel14 sel13 sel12 sel11 sel10 sel9 sel8 sel7 sel6 sel5 sel4 sel3 sel2 sel1 sel0 si sq
+ clkip clkin clkqp clkqn
+ dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 eout3 eout2 eout1 eout0 clk_div vdd vss

* pads, termination, bias
xpadp  padp inp vdd vss rx_pad
xpadn  padn inn vdd vss rx_pad
xterm  inp inn vcm vdd vss rx_term
xbias  iref pd nbias_ctle nbias_clk nbias_dac vcm vdd vss rx_bias

* equaliser
xpeak  inp inn midp midn gdc4 gdc3 gdc2 gdc1 gdc0 half pd nbias_ctle vdd vss ctle_peak
xshelf midp midn slp sln gdc2_2 gdc2_1 gdc2_0 half pd nbias_ctle vdd vss ctle_shelf

* slicers and threshold
xeven  slp sln clk_e de deb vdd vss slicer_data
xodd   slp sln clk_o do dob vdd vss slicer_data
xerr   slp sln vthp vthn clk_x ee vdd vss slicer_err
xdac   dac5 dac4 dac3 dac2 dac1 dac0 range nbias_dac vthp vthn vdd vss dac_ladder

* clock path
xpi    clkip clkin clkqp clkqn sel15 sel14 sel13 sel12 sel11 sel10 sel9 sel8 sel7 sel6 sel5 sel4 sel3 sel2 sel1 sel0 si sq half nbias_clk pip pin vdd vss pi
xclk   pip pin pd nbias_clk clk_e clk_o clk_x clk_d clkb_d vdd vss clkbuf

* deserialiser
xdes   de do ee clk_d clkb_d dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 eout3 eout2 eout1 eout0 clk_div vdd vss deser

* wire estimates between blocks
* Routes of about 100 um on metal 2 at 0.1 fF/um. The slicer input nets run to three
* slicers and each clock net to one block.
cw_slp    slp    vss 10f
cw_sln    sln    vss 10f
cw_clk_e  clk_e  vss 10f
cw_clk_o  clk_o  vss 10f
cw_clk_x  clk_x  vss 10f
cw_clk_d  clk_d  vss 10f
cw_clkb_d clkb_d vss 10f
cw_pip    pip    vss 5f
cw_pin    pin    vss 5f
cw_de     de     vss 5f
cw_do     do     vss 5f
cw_ee     ee     vss 5f
cw_vthp   vthp   vss 5f
cw_vthn   vthn   vss 5f
.ends rx_lane
