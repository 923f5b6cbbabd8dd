# dm_diffpair_n_2x2_cc_r2_d1: symbol listing, written by lib/views.tcl from the plan that lib/magic.tcl draws (make).
# pin NAME DIRECTION SIDE ORDER X_TRACK Y_TRACK (track crossings from the prBoundary's lower-left corner)
cell dm_diffpair_n_2x2_cc_r2_d1 differential pair
size_tracks 60 43
pin INP inout right 1 55 34
pin INN inout right 2 55 35
pin DP inout right 3 55 36
pin DN inout right 4 55 37
pin S inout right 5 55 38
pin B inout right 6 55 39
pattern -polarity n -ratio 2:2 -order cc -dummies 1
row 0 D 0 1 D
row 1 D 1 0 D
