Gate contact pads too close to the drain strips
===============================================

The first drawn transistor failed met1.2 in both Magic and the KLayout deck: the met1 pad over a
gate contact lay 0.11 um above the end of the neighbouring source/drain strip and 0.085 um to its
side, 0.139 um apart against 0.14 um. The gate contacts now sit 0.33 um beyond the diffusion
instead of 0.275 um, and the pads clear the strips at any device width.
