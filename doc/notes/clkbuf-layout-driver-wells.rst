Well gap between the slicer clock drivers
=========================================

Each gated driver cell drew its well over its own width, which left 0.4 um between the wells of
two neighbouring drivers, under the 1.27 um of nwell.2a (and hvi.5 in Magic). One well now spans
both drivers of a phase.
