Loop error with both jitter tones
=================================

With both tones added after training, the logic bench measured a peak-to-peak phase error of
0.54 to 0.55 UI at full rate over five periods of the 500 kHz tone, against the 0.37 UIpp
loop-error budget, and PRBS_ERRORS read 29. Without the tones the error was 0.16 UIpp. In one
version of the logic the half-speed lane trained with preset A and then slipped bits under the
tones (0.99 UIpp, the interpolator code travelled 158 codes in 1,250 cycles). In later versions
the same lane failed its PRBS check at half speed before the tones started, while preset B
trained with one PRBS7 error in 1,500 tracking cycles. At half speed the model's eye is closed
0.2 UI after its centre, and the loop's error without tones was 0.28 to 0.38 UIpp. The sample
model gives the deserialiser a latency of 2 cycles at full rate and 1 at half speed, on top of
the logic's own. The cause in the loop (gain, integral step or vote rate) has not been isolated,
and both jitter cases stay failing.
