* ------------------------------------------------------------------
* clkbuf.spice  behavioural stand-in of the clock buffer
* ------------------------------------------------------------------
.subckt clkbuf inp inn pd nbias clk clkb vdd vss
bc ci vss v = v(vdd, vss)*(0.5 + 0.5*tanh(40*(v(inp) - v(inn))))
rc ci clk 1k
cc clk vss 20f
bb bi vss v = v(vdd, vss)*(0.5 - 0.5*tanh(40*(v(inp) - v(inn))))
rb bi clkb 1k
cb clkb vss 20f
.ends clkbuf
