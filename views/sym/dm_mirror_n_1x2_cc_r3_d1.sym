# dm_mirror_n_1x2_cc_r3_d1: symbol listing, written by lib/views.tcl from the plan that lib/magic.tcl draws (make).
# pin NAME DIRECTION SIDE ORDER X_TRACK Y_TRACK (track crossings from the prBoundary's lower-left corner)
cell dm_mirror_n_1x2_cc_r3_d1 ratioed mirror
size_tracks 47 55
pin D0 inout right 1 42 48
pin D1 inout right 2 42 49
pin S inout right 3 42 50
pin B inout right 4 42 51
pattern -polarity n -ratio 1:2 -order cc -rows 3 -dummies 1
row 0 D 1 D
row 1 D 0 D
row 2 D 1 D
