Unit source drawn at twice its width
====================================

The first drawn interpolator cell failed LVS with the unit source (XMc, w=4 l=1) at W=8 in the
layout. The source was drawn as two l=1 fingers around a shared drain, each 4 um wide, and LVS
adds the widths of parallel fingers. Each finger is now 2 um wide, which gives the schematic's
w=4 with the drain in the middle of the cell.
