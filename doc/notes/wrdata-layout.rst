wrdata read with the wrong column layout
========================================

The first reader of ngspice wrdata files took a four-column file without a header as three
vectors on one time column, when it held two vectors each with its own time column. The reader now
raises where repeated time columns make the layout ambiguous, and the lane writes its files with
wr_singlescale and wr_vecnames so that the layout is stated.
