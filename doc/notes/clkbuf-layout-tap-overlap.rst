Overlapping tap rails in the slicer clock drivers
=================================================

The first drawing of the gated slicer clock driver carried its own substrate and well taps, and
the driver band's rails were drawn over the same places. The two taps placed their contacts on
different grids, so Magic and KLayout reported 176 licon and 336 mcon spacing errors and licon
widths under 0.17 um. The driver cell now has no taps and the band's rails alone tap the
substrate and the well.
