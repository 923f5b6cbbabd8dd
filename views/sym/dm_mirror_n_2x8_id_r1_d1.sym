# dm_mirror_n_2x8_id_r1_d1: symbol listing, written by lib/views.tcl from the plan that lib/magic.tcl draws (make).
# pin NAME DIRECTION SIDE ORDER X_TRACK Y_TRACK (track crossings from the prBoundary's lower-left corner)
cell dm_mirror_n_2x8_id_r1_d1 ratioed mirror
size_tracks 142 23
pin D0 inout right 1 137 16
pin D1 inout right 2 137 17
pin S inout right 3 137 18
pin B inout right 4 137 19
pattern -polarity n -ratio 2:8 -order id -dummies 1
row 0 D 1 1 0 1 1 1 1 0 1 1 D
