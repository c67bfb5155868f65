Error-slicer threshold gain
===========================

With vthp and vthn centred on the data common mode, slicer_err flipped at 1.7 times the DAC
threshold. Kickback pulls the data inputs about 150 mV down at the sampling instant, and the gain
of each pair follows its own common mode. The DAC's common mode now sits about 150 mV low,
ratioed to vdd so that it tracks the shelf, and the error slicer's pairs were halved, which brings
the ratio to 0.92 to 1.04 across corners in the block testbench. In the transistor lane 32 to 67
of about 150 error bits still disagreed with the sampled input against vthp - vthn. The note on
the error slicer's kicked common mode records the later fix, in which the threshold nets are
coupled to both inputs.
