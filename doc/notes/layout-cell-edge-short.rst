Outputs shorted through the unit cells' edges
=============================================

LVS of the whole interpolator found outp and outn shorted once half of the unit cells were drawn
with the pair row's polarity swapped. The pair row's diffusion and the source's diffusion began
0.075 um and 0.025 um outside the cell, so the rows of two mirrored neighbours overlapped and
merged. While every cell had outp at both ends of its pair row, the merged strips belonged to one
net and neither DRC nor LVS saw them. The cell's devices now start 0.175 um inside its edge,
0.35 um from the neighbour's, and the implant of the two wide rows spans the cell's width so that
the neighbours' implants merge instead of leaving a gap narrower than 0.38 um.
