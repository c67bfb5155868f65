Tap contacts off the 5 nm grid
==============================

tap and cuts centre their contacts in the box that they are given. When a tail's substrate rail
ended at a length that was not a multiple of 10 nm, the contacts started on a half grid and
snapping made them 0.165 um wide (licon.1, mcon.1 in Magic). The rails under the tails now end
on a 0.1 um grid.
