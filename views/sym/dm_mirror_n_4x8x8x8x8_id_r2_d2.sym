# dm_mirror_n_4x8x8x8x8_id_r2_d2: symbol listing, written by lib/views.tcl from the plan that lib/magic.tcl draws (make).
# pin NAME DIRECTION SIDE ORDER X_TRACK Y_TRACK (track crossings from the prBoundary's lower-left corner)
cell dm_mirror_n_4x8x8x8x8_id_r2_d2 ratioed mirror
size_tracks 259 45
pin D0 inout right 1 254 35
pin D1 inout right 2 254 36
pin D2 inout right 3 254 37
pin D3 inout right 4 254 38
pin D4 inout right 5 254 39
pin S inout right 6 254 40
pin B inout right 7 254 41
pattern -polarity n -ratio 4:8:8:8:8 -order id -rows 2 -dummies 2
row 0 D D 1 2 3 4 0 1 2 3 4 4 3 2 1 0 4 3 2 1 D D
row 1 D D 1 2 3 4 0 1 2 3 4 4 3 2 1 0 4 3 2 1 D D
