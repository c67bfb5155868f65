Unequal coupling at the keepers' crossings
==========================================

The two keeper pairs cross between the halves on four met3 tracks at a 0.9 um pitch. With the
third keepers' tracks next to the second keepers', b3n had its neighbour b2p on one side while
b3p had its own trunk, and extraction gave b3n 0.55 fF more than b3p (19.05 against 18.50 fF).
An extra 0.6 um between the two pairs and between the crossings and the trunk cut the difference
to 0.23 fF.
