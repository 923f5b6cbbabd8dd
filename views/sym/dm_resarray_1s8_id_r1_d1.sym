# dm_resarray_1s8_id_r1_d1: symbol listing, written by lib/views.tcl from the plan that lib/magic.tcl draws (make).
# pin NAME DIRECTION SIDE ORDER X_TRACK Y_TRACK (track crossings from the prBoundary's lower-left corner)
cell dm_resarray_1s8_id_r1_d1 resistor array
size_tracks 60 56
pin R1A inout right 1 55 43
pin R1B inout right 2 55 44
pin B inout right 3 55 52
pattern -ratio 1/8 -order id -dummies 1
row 0 D 0 0 0 0 0 0 0 0 D
