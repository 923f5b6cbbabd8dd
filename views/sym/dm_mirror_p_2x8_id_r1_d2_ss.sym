# dm_mirror_p_2x8_id_r1_d2_ss: symbol listing, written by lib/views.tcl from the plan that lib/magic.tcl draws (make).
# pin NAME DIRECTION SIDE ORDER X_TRACK Y_TRACK (track crossings from the prBoundary's lower-left corner)
cell dm_mirror_p_2x8_id_r1_d2_ss ratioed mirror
size_tracks 162 22
pin D0 inout right 1 158 15
pin D1 inout right 2 158 16
pin S0 inout right 3 158 17
pin S1 inout right 4 158 18
pin B inout right 5 158 19
pattern -polarity p -ratio 2:8 -order id -dummies 2 -split_source 1
row 0 D D 1 1 0 1 1 1 1 0 1 1 D D
