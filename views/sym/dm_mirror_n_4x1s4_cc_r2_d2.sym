# dm_mirror_n_4x1s4_cc_r2_d2: symbol listing, written by lib/views.tcl from the plan that lib/magic.tcl draws (make).
# pin NAME DIRECTION SIDE ORDER X_TRACK Y_TRACK (track crossings from the prBoundary's lower-left corner)
cell dm_mirror_n_4x1s4_cc_r2_d2 ratioed mirror
size_tracks 105 45
pin D0 inout right 1 100 35
pin D1 inout right 2 100 36
pin S inout right 3 100 37
pin B inout right 4 100 41
pattern -polarity n -ratio 4:1/4 -order cc -dummies 2
row 0 D D 0 1 0 1 D D
row 1 D D 1 0 1 0 D D
