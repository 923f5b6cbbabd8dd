# dm_resarray_1s1x1s2x1s4_id_r1_d2: symbol listing, written by lib/views.tcl from the plan that lib/magic.tcl draws (make).
# pin NAME DIRECTION SIDE ORDER X_TRACK Y_TRACK (track crossings from the prBoundary's lower-left corner)
cell dm_resarray_1s1x1s2x1s4_id_r1_d2 resistor array
size_tracks 65 58
pin R1A inout right 1 60 44
pin R1B inout right 2 60 45
pin R2A inout right 3 60 46
pin R2B inout right 4 60 47
pin R3A inout right 5 60 48
pin R3B inout right 6 60 49
pin B inout right 7 60 54
pattern -ratio 1/1:1/2:1/4 -order id -dummies 2
row 0 D D 2 1 2 0 2 1 2 D D
