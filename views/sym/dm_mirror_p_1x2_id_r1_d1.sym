# dm_mirror_p_1x2_id_r1_d1: symbol listing, written by lib/views.tcl from the plan that lib/magic.tcl draws (make).
# pin NAME DIRECTION SIDE ORDER X_TRACK Y_TRACK (track crossings from the prBoundary's lower-left corner)
cell dm_mirror_p_1x2_id_r1_d1 ratioed mirror
size_tracks 63 21
pin D0 inout right 1 59 15
pin D1 inout right 2 59 16
pin S inout right 3 59 17
pin B inout right 4 59 18
pattern -polarity p -ratio 1:2 -order id -dummies 1
row 0 D 1 0 1 D
