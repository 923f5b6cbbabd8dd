# dm_mirror_p_2x8_id_r1_d2: symbol listing, written by lib/views.tcl from the plan that lib/magic.tcl draws (make).
# pin NAME DIRECTION SIDE ORDER X_TRACK Y_TRACK (track crossings from the prBoundary's lower-left corner)
cell dm_mirror_p_2x8_id_r1_d2 ratioed mirror
size_tracks 162 21
pin D0 inout right 1 158 15
pin D1 inout right 2 158 16
pin S inout right 3 158 17
pin B inout right 4 158 18
pattern -polarity p -ratio 2:8 -order id -dummies 2
row 0 D D 1 1 0 1 1 1 1 0 1 1 D D
