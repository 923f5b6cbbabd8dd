# dm_resarray_1s2x1s4x1s8_cc_r2_d1: symbol listing, written by lib/views.tcl from the plan that lib/magic.tcl draws (make).
# pin NAME DIRECTION SIDE ORDER X_TRACK Y_TRACK (track crossings from the prBoundary's lower-left corner)
cell dm_resarray_1s2x1s4x1s8_cc_r2_d1 resistor array
size_tracks 64 118
pin R1A inout right 1 59 97
pin R1B inout right 2 59 98
pin R2A inout right 3 59 99
pin R2B inout right 4 59 100
pin R3A inout right 5 59 101
pin R3B inout right 6 59 102
pin B inout right 7 59 114
pattern -ratio 1/2:1/4:1/8 -order cc -dummies 1
row 0 D 2 1 2 0 2 1 2 D
row 1 D 2 1 2 0 2 1 2 D
