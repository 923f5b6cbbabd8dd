# dm_mirror_n_2x8_cc_r2_d2: symbol listing, written by lib/views.tcl from the plan that lib/magic.tcl draws (make).
# pin NAME DIRECTION SIDE ORDER X_TRACK Y_TRACK (track crossings from the prBoundary's lower-left corner)
cell dm_mirror_n_2x8_cc_r2_d2 ratioed mirror
size_tracks 113 39
pin D0 inout right 1 108 32
pin D1 inout right 2 108 33
pin S inout right 3 108 34
pin B inout right 4 108 35
pattern -polarity n -ratio 2:8 -order cc -dummies 2
row 0 D D 1 1 0 1 1 D D
row 1 D D 1 1 0 1 1 D D
