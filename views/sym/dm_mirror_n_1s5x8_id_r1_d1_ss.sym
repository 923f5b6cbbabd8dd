# dm_mirror_n_1s5x8_id_r1_d1_ss: symbol listing, written by lib/views.tcl from the plan that lib/magic.tcl draws (make).
# pin NAME DIRECTION SIDE ORDER X_TRACK Y_TRACK (track crossings from the prBoundary's lower-left corner)
cell dm_mirror_n_1s5x8_id_r1_d1_ss ratioed mirror
size_tracks 175 28
pin D0 inout right 1 170 16
pin D1 inout right 2 170 17
pin S0 inout right 3 170 18
pin S1 inout right 4 170 19
pin B inout right 5 170 24
pattern -polarity n -ratio 1/5:8 -order id -dummies 1 -split_source 1
row 0 D 1 0 1 1 0 1 0 1 0 1 1 0 1 D
