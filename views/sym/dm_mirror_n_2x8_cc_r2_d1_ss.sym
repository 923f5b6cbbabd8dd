# dm_mirror_n_2x8_cc_r2_d1_ss: symbol listing, written by lib/views.tcl from the plan that lib/magic.tcl draws (make).
# pin NAME DIRECTION SIDE ORDER X_TRACK Y_TRACK (track crossings from the prBoundary's lower-left corner)
cell dm_mirror_n_2x8_cc_r2_d1_ss ratioed mirror
size_tracks 92 41
pin D0 inout right 1 87 33
pin D1 inout right 2 87 34
pin S0 inout right 3 87 35
pin S1 inout right 4 87 36
pin B inout right 5 87 37
pattern -polarity n -ratio 2:8 -order cc -dummies 1 -split_source 1
row 0 D 1 1 0 1 1 D
row 1 D 1 1 0 1 1 D
