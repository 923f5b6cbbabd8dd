# dm_resarray_1s2x1s4x1s8_id_r1_d1: symbol listing, written by lib/views.tcl from the plan that lib/magic.tcl draws (make).
# pin NAME DIRECTION SIDE ORDER X_TRACK Y_TRACK (track crossings from the prBoundary's lower-left corner)
cell dm_resarray_1s2x1s4x1s8_id_r1_d1 resistor array
size_tracks 92 72
pin R1A inout right 1 87 51
pin R1B inout right 2 87 52
pin R2A inout right 3 87 53
pin R2B inout right 4 87 54
pin R3A inout right 5 87 55
pin R3B inout right 6 87 56
pin B inout right 7 87 68
pattern -ratio 1/2:1/4:1/8 -order id -dummies 1
row 0 D 2 1 2 0 2 1 2 2 1 2 0 2 1 2 D
