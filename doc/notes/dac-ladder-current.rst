Threshold DAC current source and settling
=========================================

A PMOS mirror of pfet_01v8 at l = 1 in dac_ladder needed about 1.4 V of source-gate voltage,
because that device's threshold rises to about 1 V at long channel, and it starved the ladder
current. pfet_01v8_lvt fixed it. Decoupling capacitors at both ends of the ladder formed a 3 ns
time constant with the 7.5 kohm half-string and slowed code changes, so they were removed. Large
code steps then settled in 3 to 4 ns against the 2 ns first planned. The plan later gave the
ladder 8 ns, and the note on the ladder's settling records the later design.
