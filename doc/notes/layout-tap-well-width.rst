N-well of a tap strip narrower than the rule
============================================

The well-tap strip along the top of the quadrature buffer failed nwell.1: a 0.41 um tap with
0.2 um of well around it gives a well 0.81 um wide against 0.84 um. A tap that draws its own
well now grows it to at least 0.84 um across.
