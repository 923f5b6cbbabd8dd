# dm_diffpair_n_4x4_cc_r2_d2: symbol listing, written by lib/views.tcl from the plan that lib/magic.tcl draws (make).
# pin NAME DIRECTION SIDE ORDER X_TRACK Y_TRACK (track crossings from the prBoundary's lower-left corner)
cell dm_diffpair_n_4x4_cc_r2_d2 differential pair
size_tracks 104 43
pin INP inout right 1 99 34
pin INN inout right 2 99 35
pin DP inout right 3 99 36
pin DN inout right 4 99 37
pin S inout right 5 99 38
pin B inout right 6 99 39
pattern -polarity n -ratio 4:4 -order cc -dummies 2
row 0 D D 0 1 0 1 D D
row 1 D D 1 0 1 0 D D
