# dm_resarray_2s2x2s2_id_r1_d2: symbol listing, written by lib/views.tcl from the plan that lib/magic.tcl draws (make).
# pin NAME DIRECTION SIDE ORDER X_TRACK Y_TRACK (track crossings from the prBoundary's lower-left corner)
cell dm_resarray_2s2x2s2_id_r1_d2 resistor array
size_tracks 67 54
pin R1A inout right 1 62 42
pin R1B inout right 2 62 43
pin R2A inout right 3 62 44
pin R2B inout right 4 62 45
pin B inout right 5 62 50
pattern -ratio 2/2:2/2 -order id -dummies 2
row 0 D D 0 1 0 1 1 0 1 0 D D
