ctle_shelf cascode clipping
===========================

The shelf's cascode, with its gate at vdd, clipped at the target swing once the stage gain was
near 0 dB. With the output common mode about equal to the input's, the output's low peak fell
below the input device's source, which follows its gate, and the stage compressed by 1.1 to
1.4 dB at +-300 mV. The cascode was removed, which brings the compression at tt to 0.7 dB.
