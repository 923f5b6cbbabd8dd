# dm_mirror_p_4x8x8x8x8_cc_r4_d1: symbol listing, written by lib/views.tcl from the plan that lib/magic.tcl draws (make).
# pin NAME DIRECTION SIDE ORDER X_TRACK Y_TRACK (track crossings from the prBoundary's lower-left corner)
cell dm_mirror_p_4x8x8x8x8_cc_r4_d1 ratioed mirror
size_tracks 136 81
pin D0 inout right 1 132 72
pin D1 inout right 2 132 73
pin D2 inout right 3 132 74
pin D3 inout right 4 132 75
pin D4 inout right 5 132 76
pin S inout right 6 132 77
pin B inout right 7 132 78
pattern -polarity p -ratio 4:8:8:8:8 -order cc -rows 4 -dummies 1
row 0 D 1 2 3 4 0 1 2 3 4 D
row 1 D 4 3 2 1 0 4 3 2 1 D
row 2 D 1 2 3 4 0 1 2 3 4 D
row 3 D 4 3 2 1 0 4 3 2 1 D
