===========================
asabaudlink lane bring-up
===========================

1. Procedure
============

The lane was first closed with every block replaced by a behavioural stand-in from
``benches/stand_in/``, and the transistor blocks were then swapped in one at a time. After each
swap the lane carried PRBS7 at 2 GBd with preset B through the channel at the typical corner and
the deserialised bits were compared one by one. The stand-ins have the ports of the real blocks
and are used only for this procedure. They contain ideal sources, switches and XSPICE gates, so
they never enter the lane that ``signoff`` judges. The lane bench takes them with
``--stand-in BLOCK,...`` and fixed codes with ``--codes GDC,GDC2,DLEV_MV,PI``.

2. Record
=========

The runs below were made with ``benches/lane.py`` at the typical corner with 360 bits sent, of
which the first 60 and the deserialiser latency are not compared. The codes were fixed by hand for
the stand-in runs, because the stand-in CTLE ignores its codes.

The table below lists the runs in order. A block named in the first column is transistors
from then on, and every block not yet named is its stand-in.

.. list-table::
   :header-rows: 1
   :widths: 30 12 10 10 38

   * - Blocks swapped in
     - Codes (gdc, gdc2, dLev mV, pi)
     - Bits compared
     - Bit errors
     - Remarks
   * - none (every block a stand-in)
     - 10, 2, 150, 8
     - 312
     - 0
     - eye 303 mV and 0.78 UI at the slicer inputs, 83 CPU-s
   * - slicer_data
     - 10, 2, 150, 8
     - 312
     - 0
     - 123 CPU-s
   * - deser
     - 10, 2, 150, 8
     - 312
     - 0
     - 1208 CPU-s with a 2 ps time step. The step limit was then raised to 20 ps, which
       cut the CPU time of later runs by about four
   * - rx_pad, rx_term, rx_bias, ctle_peak, ctle_shelf (deser back to its stand-in for speed)
     - 16, 2, 150, 8
     - 312
     - 149
     - the CTLE input common mode was pulled to 14 mV by the channel's DC path to ground (see
       the note on the channel DC path). With the channel blocked at the receive side as a check,
       the same lane gave 0 errors, and the channel was then fixed
   * - slicer_err, pi, clkbuf, deser (every block but dac_ladder)
     - 8, 4, 924, 12 from the model search
     - 304
     - 0
     - eye 1088 mV and 0.80 UI. The CTLE limits at about +-1 V, so the model's dLev of 924 mV
       saturated the DAC at 600 mV. 17 of 143 error bits disagreed with the sampled input, all
       within 50 mV below the threshold, which shows the threshold pair's gain below one at
       600 mV
   * - rx_pad with MOS-junction ESD devices, the re-gained CTLE stages (every block but
       dac_ladder)
     - 6, 5, 212, 9 from the model search
     - 312
     - 0
     - eye 196 mV and 0.73 UI. With the stand-in DAC's common mode at 1.0 V against the
       signal's 1.3 V, the threshold pair of slicer_err had less gain than the data pair, and
       75 of 149 error bits read above a threshold that the sampled input was below
   * - dac_ladder (every block transistors, run by ``signoff sim signoff/asabaudlink.toml lane
       --corner tt``)
     - 6, 5, 213, 9 from the model search
     - 312
     - 0
     - eye 279 mV and 0.75 UI (0.72 UI at +-30 mV), 7.5 pJ/bit, 5 early and 34 late votes,
       32 of 149 error bits disagree with the sampled input and threshold, 1358 CPU-s on a
       loaded machine
