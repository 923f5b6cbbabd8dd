# dm_diffpair_p_8x8_id_r1_d1: symbol listing, written by lib/views.tcl from the plan that lib/magic.tcl draws (make).
# pin NAME DIRECTION SIDE ORDER X_TRACK Y_TRACK (track crossings from the prBoundary's lower-left corner)
cell dm_diffpair_p_8x8_id_r1_d1 differential pair
size_tracks 206 23
pin INP inout right 1 202 15
pin INN inout right 2 202 16
pin DP inout right 3 202 17
pin DN inout right 4 202 18
pin S inout right 5 202 19
pin B inout right 6 202 20
pattern -polarity p -ratio 8:8 -order id -dummies 1
row 0 D 0 1 0 1 0 1 0 1 1 0 1 0 1 0 1 0 D
