# dm_diffpair_p_4x4_cc_r2_d1: symbol listing, written by lib/views.tcl from the plan that lib/magic.tcl draws (make).
# pin NAME DIRECTION SIDE ORDER X_TRACK Y_TRACK (track crossings from the prBoundary's lower-left corner)
cell dm_diffpair_p_4x4_cc_r2_d1 differential pair
size_tracks 80 41
pin INP inout right 1 76 33
pin INN inout right 2 76 34
pin DP inout right 3 76 35
pin DN inout right 4 76 36
pin S inout right 5 76 37
pin B inout right 6 76 38
pattern -polarity p -ratio 4:4 -order cc -dummies 1
row 0 D 0 1 0 1 D
row 1 D 1 0 1 0 D
