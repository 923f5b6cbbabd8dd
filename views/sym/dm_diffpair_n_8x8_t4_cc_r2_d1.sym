# dm_diffpair_n_8x8_t4_cc_r2_d1: symbol listing, written by lib/views.tcl from the plan that lib/magic.tcl draws (make).
# pin NAME DIRECTION SIDE ORDER X_TRACK Y_TRACK (track crossings from the prBoundary's lower-left corner)
cell dm_diffpair_n_8x8_t4_cc_r2_d1 differential pair
size_tracks 149 45
pin INP inout right 1 144 35
pin INN inout right 2 144 36
pin DP inout right 3 144 37
pin DN inout right 4 144 38
pin S inout right 5 144 39
pin B inout right 6 144 41
pin TAIL inout right 7 144 40
pattern -polarity n -tail 4 -ratio 8:8 -order cc -dummies 1
row 0 D 0 1 2 0 1 0 1 2 0 1 D
row 1 D 1 0 2 1 0 1 0 2 1 0 D
