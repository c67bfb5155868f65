* ------------------------------------------------------------------
* clock_spacing.inc  slicer clock spacing and error skew
* ------------------------------------------------------------------
* The including deck runs the transient first and defines, with .csparam,
* clock_level (the mid-supply crossing), clock_period and measure_from.
* A measure that finds no edge leaves no vector, so every let that uses it
* fails and no figure is printed.

.control

* ------------------------------------------------------------------ even clock edges
meas tran even1 when v(clk_e)=$&clock_level rise=1 from=$&measure_from
meas tran even2 when v(clk_e)=$&clock_level rise=2 from=$&measure_from
meas tran even3 when v(clk_e)=$&clock_level rise=3 from=$&measure_from
meas tran even4 when v(clk_e)=$&clock_level rise=4 from=$&measure_from

* ------------------------------------------------------------------ odd clock edges
* The first odd edge after the first even edge, which is 1 UI later.
let odd_from = even1
meas tran odd1 when v(clk_o)=$&clock_level rise=1 from=$&odd_from
meas tran odd2 when v(clk_o)=$&clock_level rise=2 from=$&odd_from
meas tran odd3 when v(clk_o)=$&clock_level rise=3 from=$&odd_from
meas tran odd4 when v(clk_o)=$&clock_level rise=4 from=$&odd_from

* ------------------------------------------------------------------ error slicer clock edges
* The search starts a quarter period ahead of the even edge, so a clk_x that leads clk_e is found.
let xclk_from = even1 - clock_period/4
meas tran xclk1 when v(clk_x)=$&clock_level rise=1 from=$&xclk_from
meas tran xclk2 when v(clk_x)=$&clock_level rise=2 from=$&xclk_from
meas tran xclk3 when v(clk_x)=$&clock_level rise=3 from=$&xclk_from
meas tran xclk4 when v(clk_x)=$&clock_level rise=4 from=$&xclk_from

* ------------------------------------------------------------------ figures
* One UI is half a clock period.
let spacing = (odd1 + odd2 + odd3 + odd4 - even1 - even2 - even3 - even4)/4
let spacing_error = 1e12*(spacing - clock_period/2)
let skew = 1e12*(xclk1 + xclk2 + xclk3 + xclk4 - even1 - even2 - even3 - even4)/4
echo spacing_error_ps = $&spacing_error
echo clk_x_skew_ps = $&skew
.endc
