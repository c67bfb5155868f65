Threshold search starts on the last search's code
=================================================

In every threshold search after the first, the DAC showed the previous search's last trial code
(often 1) for one cycle before it took the first trial (32), so the first scan slot held its code
for 34 cycles instead of 35. The trial register is loaded in the same cycle that the slot schedule
copies it to the DAC. With the ladder at its 8 ns budget, the first kept word of that slot was
taken before the threshold settled, in 21 of 22 searches of the logic bench's scan_settling case
(preset B, nominal parameters, `ladder_settle_ns` = 8). The eye register still matched a replay of
the kept words. The fix belongs in the logic: the first trial must reach the DAC with the slot's
first cycle. The logic was changed so that the trial code rests at 32, the first step's code,
between searches, and the scan_settling case now passes with no kept word taken before the
threshold settled.
