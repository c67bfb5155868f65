gm/ID tables overwritten between corners
========================================

The first gm/ID tables of the fast corner held typical-corner data for the shortest length. The
three corners were swept at the same time, and each sweep wrote its deck and results to a run
folder named by device and length only, so one corner's ngspice run read another's output. The
error was found when a direct fast-corner simulation of an nfet_01v8 gave 20.6 uA/um at
Vgs = 0.8 V against 14.7 uA/um in the table. The run folder now carries the corner name, and the
tables were swept again.
