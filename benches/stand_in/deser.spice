* ------------------------------------------------------------------
* deser.spice  behavioural stand-in of the deserialiser
* ------------------------------------------------------------------
.subckt deser de do ee clk clkb dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 eout3 eout2 eout1 eout0 clk_div vdd vss
aadc [de do ee clk clkb] [dde ddo dee dclk dclkb] adcb
.model adcb adc_bridge(in_low=0.9 in_high=0.9)
.model ff d_dff(clk_delay=20p set_delay=20p reset_delay=20p rise_delay=20p fall_delay=20p)
.model inv d_inverter(rise_delay=20p fall_delay=20p)
* even and error bits sampled mid-window on clkb, then all on clk
ae0 dde dclkb null null e_mid e_midb ff
ax0 dee dclkb null null x_mid x_midb ff
ae1 e_mid dclk null null e0 e0b ff
ax1 x_mid dclk null null x0 x0b ff
ao1 ddo dclk null null o0 o0b ff
* shift by one pair a clock; slot 3 is the oldest pair
ase1 e0 dclk null null e1 e1b ff
aso1 o0 dclk null null o1 o1b ff
asx1 x0 dclk null null x1 x1b ff
ase2 e1 dclk null null e2 e2b ff
aso2 o1 dclk null null o2 o2b ff
asx2 x1 dclk null null x2 x2b ff
ase3 e2 dclk null null e3 e3b ff
aso3 o2 dclk null null o3 o3b ff
asx3 x2 dclk null null x3 x3b ff
* divide by four
adiv0 div0b dclk null null div0 div0b ff
adiv1 div1d dclk null null div1 div1b ff
axor [div0 div1] div1d xor2
.model xor2 d_xor(rise_delay=20p fall_delay=20p)
* word registers launched on the falling edge of clk_div
ainv div1 div1n inv
awe0 e3 div1n null null w_d0 w_d0b ff
awo0 o3 div1n null null w_d1 w_d1b ff
awx0 x3 div1n null null w_e0 w_e0b ff
awe1 e2 div1n null null w_d2 w_d2b ff
awo1 o2 div1n null null w_d3 w_d3b ff
awx1 x2 div1n null null w_e1 w_e1b ff
awe2 e1 div1n null null w_d4 w_d4b ff
awo2 o1 div1n null null w_d5 w_d5b ff
awx2 x1 div1n null null w_e2 w_e2b ff
awe3 e0 div1n null null w_d6 w_d6b ff
awo3 o0 div1n null null w_d7 w_d7b ff
awx3 x0 div1n null null w_e3 w_e3b ff
adac [w_d0 w_d1 w_d2 w_d3 w_d4 w_d5 w_d6 w_d7 w_e0 w_e1 w_e2 w_e3 div1] [dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 eout0 eout1 eout2 eout3 clk_div] dacb
.model dacb dac_bridge(out_low=0 out_high=1.8 t_rise=30p t_fall=30p)
.ends deser
