# dm_mirror_n_4x8x8x8x8_cc_r2_d1: symbol listing, written by lib/views.tcl from the plan that lib/magic.tcl draws (make).
# pin NAME DIRECTION SIDE ORDER X_TRACK Y_TRACK (track crossings from the prBoundary's lower-left corner)
cell dm_mirror_n_4x8x8x8x8_cc_r2_d1 ratioed mirror
size_tracks 237 45
pin D0 inout right 1 232 35
pin D1 inout right 2 232 36
pin D2 inout right 3 232 37
pin D3 inout right 4 232 38
pin D4 inout right 5 232 39
pin S inout right 6 232 40
pin B inout right 7 232 41
pattern -polarity n -ratio 4:8:8:8:8 -order cc -dummies 1
row 0 D 1 2 3 4 0 1 2 3 4 1 2 3 4 0 1 2 3 4 D
row 1 D 4 3 2 1 0 4 3 2 1 4 3 2 1 0 4 3 2 1 D
