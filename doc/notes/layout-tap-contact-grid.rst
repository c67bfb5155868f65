Contacts of joined tap strips too close
=======================================

The first whole interpolator failed ct.2, mcon.2 and licon.2 wherever two tap strips met: the
extensions of the buffers' and rows' substrate taps overlapped the strips that they continued,
and the unit cells' taps abut at every cell edge. Each strip centres its own contacts, so the
contacts of the two pieces came as close as 0.12 um. Strips now abut without overlapping, and the
contacts of a tap keep 0.1 um (mcon) and 0.12 um (licon) from its ends, so that two abutting
strips keep at least 0.2 um and 0.24 um between their contacts.
