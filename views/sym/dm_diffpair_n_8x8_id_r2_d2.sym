# dm_diffpair_n_8x8_id_r2_d2: symbol listing, written by lib/views.tcl from the plan that lib/magic.tcl draws (make).
# pin NAME DIRECTION SIDE ORDER X_TRACK Y_TRACK (track crossings from the prBoundary's lower-left corner)
cell dm_diffpair_n_8x8_id_r2_d2 differential pair
size_tracks 148 43
pin INP inout right 1 143 34
pin INN inout right 2 143 35
pin DP inout right 3 143 36
pin DN inout right 4 143 37
pin S inout right 5 143 38
pin B inout right 6 143 39
pattern -polarity n -ratio 8:8 -order id -rows 2 -dummies 2
row 0 D D 0 1 0 1 1 0 1 0 D D
row 1 D D 0 1 0 1 1 0 1 0 D D
