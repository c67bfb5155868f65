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

SWAP_TABLE
