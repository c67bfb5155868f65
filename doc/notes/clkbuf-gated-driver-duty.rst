Slicer clock duty cycle from the gated drivers
==============================================

The NOR2 drivers that stop the slicer clocks in idle have two p-channel devices in series, and
the converter's last stage now drives three of them on each phase. With 16 µm in each series
device and a 3 µm pull-down, the interpolator bench gave a worst duty cycle of 52.8 % at tt and
54.6 % at the slow corner, because the NOR's trip point sat high on the slow edges of the
converter's last stage. A 4 µm pull-down with 14 µm series devices, and third inverters widened
from 8/4 to 12/6 µm, bring the worst duty cycle to 49.3 % at tt, 50.9 % at slow and 48.8 % at
fast, with rise times of 80 to 110 ps (20 to 80 %).
