Threshold DAC settling at the slow corner
=========================================

With the followers at l = 1 and an 8 um capacitor from vthp to vthn, a step from code 21 to 63 was
still 6 mV (1.3 LSB) short 8 ns later at slow in the threshold testbench, because the switch tree
charges the follower gates. Back at l = 0.5, with a 6 um capacitor, 50 fF on each follower output
and 37.5 uA in each follower, char/slicer/dac_settle.sp still found the step from code 63 to 0
0.66 LSB short 8 ns after the step at slow, against the 1/2 LSB allowed. The switch tree then
settled in about 3 ns, and the slow part was the follower output, which rises only with its bias
current into the held capacitance. The followers now carry 44 uA and each output 40 fF, which
leaves 0.27 LSB at slow. A smaller 18 fF on the follower outputs settled faster but let the kick
move the followers, and the common-mode difference at the top code of range 1 rose to 37 mV at
fast in the threshold testbench with 50 ps clock edges.
