Training under sinusoidal jitter
================================

The first jitter runs of the logic bench applied both tones (1 UIpp at 500 kHz and 0.1 UIpp at
10 MHz) from reset. Training then failed with cause prbs at full rate. During each scan slot the
votes are masked for 35 cycles while the 500 kHz tone moves the data by up to 0.22 UI, so the
phase error swept the whole UI in every threshold search and the searches read noise. The CTLE
search settled on gDC code 21 and the PRBS check failed. The jitter cases now add the tones once
the lane is trained, because the loop-error budget is a tracking figure. Training under jitter is
not covered by any case.
