# dm_mirror_n_1x2_id_r1_d2: symbol listing, written by lib/views.tcl from the plan that lib/magic.tcl draws (make).
# pin NAME DIRECTION SIDE ORDER X_TRACK Y_TRACK (track crossings from the prBoundary's lower-left corner)
cell dm_mirror_n_1x2_id_r1_d2 ratioed mirror
size_tracks 87 23
pin D0 inout right 1 82 16
pin D1 inout right 2 82 17
pin S inout right 3 82 18
pin B inout right 4 82 19
pattern -polarity n -ratio 1:2 -order id -dummies 2
row 0 D D 1 0 1 D D
