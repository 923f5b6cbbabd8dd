# dm_resarray_1s2x1s2_cc_r2_d1: symbol listing, written by lib/views.tcl from the plan that lib/magic.tcl draws (make).
# pin NAME DIRECTION SIDE ORDER X_TRACK Y_TRACK (track crossings from the prBoundary's lower-left corner)
cell dm_resarray_1s2x1s2_cc_r2_d1 resistor array
size_tracks 33 85
pin R1A inout right 1 28 75
pin R1B inout right 2 28 76
pin R2A inout right 3 28 77
pin R2B inout right 4 28 78
pin B inout right 5 28 81
pattern -ratio 1/2:1/2 -order cc -dummies 1
row 0 D 0 1 D
row 1 D 1 0 D
