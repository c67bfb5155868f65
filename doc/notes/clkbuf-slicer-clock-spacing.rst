Odd slicer clock early from unequal clock loads
===============================================

The first clkbuf had one output pair, so clk carried the even data slicer and the error slicer and
clkb carried the odd data slicer alone. With the real slicer loads on both nets the interpolator
bench at tt measured clkb rising 36.4 ps before the point 1 UI after clk. Each slicer clock now has
its own driver, and a dummy driver with a replica slicer clock input sits on the odd phase of the
converter, so both phases carry three equal drivers. The same bench then gave an even-to-odd
spacing error of at most 2.7 ps and a clk_x to clk_e skew of at most 0.2 ps at tt, slow and fast.
