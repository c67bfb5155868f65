Resistor multiplier ignored at the operating point
==================================================

An m= multiplier on res_high_po is applied by ngspice 45 in AC analysis but not at the operating
point. A five-way parallel 558 ohm load of ctle_shelf acted as 2.8 kohm at DC, and its
common-mode loop hit its limit while the AC gain looked normal. Parallel resistors are now
written as separate instances, and no resistor in the project carries m=.
