Aperture deck losing its includes in a fault run
================================================

Under ``signoff run``'s faults check the model bench stopped at every corner in its first aperture
deck with ``unknown subckt: ... slicer_data``, while the same bench ran clean under ``signoff sim``.
The deck on disk had no ``.include`` lines. The unclocked deck that measures the input lag was made
from the clocked one by dropping every line that contained ``clock_``, to remove the measurements of
the clock edge. The run folder of the planted fault is named after it,
``faults/odd_clock_on_even_phase/...``, so the two include lines, which hold that path, were dropped
too.

The fix drops only the statements that measure the edge (``meas tran clock_``, ``let clock_`` and
``echo "result clock_``), matched at the start of the line. A test writes both decks into a folder
named after the fault and checks that the includes stay and the measurements go. It was reproduced
and checked in a copy of the project with a configuration holding only this fault and the
aperture bench: the deck lost its includes before the change.
