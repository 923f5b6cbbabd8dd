# dm_mirror_p_4x8x8x8x8_cc_r2_d2: symbol listing, written by lib/views.tcl from the plan that lib/magic.tcl draws (make).
# pin NAME DIRECTION SIDE ORDER X_TRACK Y_TRACK (track crossings from the prBoundary's lower-left corner)
cell dm_mirror_p_4x8x8x8x8_cc_r2_d2 ratioed mirror
size_tracks 257 43
pin D0 inout right 1 253 34
pin D1 inout right 2 253 35
pin D2 inout right 3 253 36
pin D3 inout right 4 253 37
pin D4 inout right 5 253 38
pin S inout right 6 253 39
pin B inout right 7 253 40
pattern -polarity p -ratio 4:8:8:8:8 -order cc -dummies 2
row 0 D D 1 2 3 4 0 1 2 3 4 1 2 3 4 0 1 2 3 4 D D
row 1 D D 4 3 2 1 0 4 3 2 1 4 3 2 1 0 4 3 2 1 D D
