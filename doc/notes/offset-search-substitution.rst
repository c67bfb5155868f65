Slicer offset search lost its trial inputs
==========================================

The model bench searches the offsets of ten slicer instances at once, each with its own trial
input, inside one ngspice run. The first deck passed each trial as ``$&mid[k]`` inside a
``repeat`` block. ngspice substitutes only plain vector names there, so every ``alter`` failed
and the search printed empty results. Each element is now copied into a scalar vector and then
a string variable before the ``alter``. The failure showed in the first run of the offset deck
at tt. An earlier version that swept a slow staircase through all twenty slicers in one
transient worked, but took 116 CPU-s at tt against 14 CPU-s for the bisection of one slicer
type.
