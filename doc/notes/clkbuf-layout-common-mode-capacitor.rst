Common-mode capacitor over one ac-coupled node
==============================================

The common-mode capacitor has no twin, and it was first placed in the left column above Ccp,
where its lower plate (vss) lay over the met2 that takes ap up to the first inverter and its tie
to the guard ring crossed that met2. Extraction gave ap 0.6 fF more than an (17.46 against
16.85 fF). The capacitor now sits 3.5 um further in, clear of the ap lane, and its lower plate is
tied up to the chain's substrate tap, which leaves 0.09 fF between the two nodes.
