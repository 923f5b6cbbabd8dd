# dm_mirror_p_4x8x8x8x8_id_r2_d1: symbol listing, written by lib/views.tcl from the plan that lib/magic.tcl draws (make).
# pin NAME DIRECTION SIDE ORDER X_TRACK Y_TRACK (track crossings from the prBoundary's lower-left corner)
cell dm_mirror_p_4x8x8x8x8_id_r2_d1 ratioed mirror
size_tracks 235 43
pin D0 inout right 1 231 34
pin D1 inout right 2 231 35
pin D2 inout right 3 231 36
pin D3 inout right 4 231 37
pin D4 inout right 5 231 38
pin S inout right 6 231 39
pin B inout right 7 231 40
pattern -polarity p -ratio 4:8:8:8:8 -order id -rows 2 -dummies 1
row 0 D 1 2 3 4 0 1 2 3 4 4 3 2 1 0 4 3 2 1 D
row 1 D 1 2 3 4 0 1 2 3 4 4 3 2 1 0 4 3 2 1 D
