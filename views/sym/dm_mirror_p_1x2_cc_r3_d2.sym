# dm_mirror_p_1x2_cc_r3_d2: symbol listing, written by lib/views.tcl from the plan that lib/magic.tcl draws (make).
# pin NAME DIRECTION SIDE ORDER X_TRACK Y_TRACK (track crossings from the prBoundary's lower-left corner)
cell dm_mirror_p_1x2_cc_r3_d2 ratioed mirror
size_tracks 67 53
pin D0 inout right 1 63 47
pin D1 inout right 2 63 48
pin S inout right 3 63 49
pin B inout right 4 63 50
pattern -polarity p -ratio 1:2 -order cc -rows 3 -dummies 2
row 0 D D 1 D D
row 1 D D 0 D D
row 2 D D 1 D D
