# dm_diffpair_p_8x8_cc_r2_d2: symbol listing, written by lib/views.tcl from the plan that lib/magic.tcl draws (make).
# pin NAME DIRECTION SIDE ORDER X_TRACK Y_TRACK (track crossings from the prBoundary's lower-left corner)
cell dm_diffpair_p_8x8_cc_r2_d2 differential pair
size_tracks 146 41
pin INP inout right 1 142 33
pin INN inout right 2 142 34
pin DP inout right 3 142 35
pin DN inout right 4 142 36
pin S inout right 5 142 37
pin B inout right 6 142 38
pattern -polarity p -ratio 8:8 -order cc -dummies 2
row 0 D D 0 1 0 1 0 1 0 1 D D
row 1 D D 1 0 1 0 1 0 1 0 D D
