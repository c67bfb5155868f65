clkbuf duty cycle from common-mode ripple
=========================================

The first clkbuf converted each interpolator output to CMOS on its own. The interpolator outputs
carry about 25 mV of common-mode ripple at 2 GHz, so each single-ended signal lost its symmetry
and the duty cycle of clk came out at 52 to 53 % at the slow corner while the differential
crossing stayed at 50.0 %. A differential preamplifier ahead of the AC coupling removes the
ripple, and the worst duty cycle is now 49.2 to 50.4 % at every corner.
