# dm_mirror_p_2x8_cc_r2_d1: symbol listing, written by lib/views.tcl from the plan that lib/magic.tcl draws (make).
# pin NAME DIRECTION SIDE ORDER X_TRACK Y_TRACK (track crossings from the prBoundary's lower-left corner)
cell dm_mirror_p_2x8_cc_r2_d1 ratioed mirror
size_tracks 89 37
pin D0 inout right 1 85 31
pin D1 inout right 2 85 32
pin S inout right 3 85 33
pin B inout right 4 85 34
pattern -polarity p -ratio 2:8 -order cc -dummies 1
row 0 D 1 1 0 1 1 D
row 1 D 1 1 0 1 1 D
