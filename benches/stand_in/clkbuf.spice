* ------------------------------------------------------------------
* clkbuf.spice  behavioural stand-in of the clock buffer
* ------------------------------------------------------------------
.subckt clkbuf inp inn pd nbias clk_e clk_o clk_x clk_d clkb_d vdd vss

* converter
bc ci vss v = v(vdd, vss)*(0.5 + 0.5*tanh(40*(v(inp) - v(inn))))
bb bi vss v = v(vdd, vss)*(0.5 - 0.5*tanh(40*(v(inp) - v(inn))))

* slicer clocks, held low while pd is high
bg en vss v = v(pd, vss) < 0.5*v(vdd, vss) ? 1 : 0
be ei vss v = v(ci, vss)*v(en, vss)
bo oi vss v = v(bi, vss)*v(en, vss)
re ei clk_e 1k
ce clk_e vss 20f
rx ei clk_x 1k
cx clk_x vss 20f
ro oi clk_o 1k
co clk_o vss 20f

* deserialiser clocks
rd ci clk_d 1k
cd clk_d vss 20f
rdb bi clkb_d 1k
cdb clkb_d vss 20f
.ends clkbuf
