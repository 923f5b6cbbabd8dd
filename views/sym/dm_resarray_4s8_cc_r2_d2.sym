# dm_resarray_4s8_cc_r2_d2: symbol listing, written by lib/views.tcl from the plan that lib/magic.tcl draws (make).
# pin NAME DIRECTION SIDE ORDER X_TRACK Y_TRACK (track crossings from the prBoundary's lower-left corner)
cell dm_resarray_4s8_cc_r2_d2 resistor array
size_tracks 121 157
pin R1A inout right 1 116 123
pin R1B inout right 2 116 124
pin B inout right 3 116 153
pattern -ratio 4/8 -order cc -dummies 2
row 0 D D 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 D D
row 1 D D 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 D D
