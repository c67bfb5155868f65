PRBS alignment chose a short overlap
====================================

The first bit comparison chose the lag with the lowest error fraction. On a PRBS7 stream with one
error, a shorter overlap that happened to leave the error out (lag -90) beat the true lag (37).
The comparison now scores agreements minus disagreements and breaks ties on the smaller lag, and a
test keeps the case.
