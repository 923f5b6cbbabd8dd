# dm_diffpair_n_4x4_id_r1_d1: symbol listing, written by lib/views.tcl from the plan that lib/magic.tcl draws (make).
# pin NAME DIRECTION SIDE ORDER X_TRACK Y_TRACK (track crossings from the prBoundary's lower-left corner)
cell dm_diffpair_n_4x4_id_r1_d1 differential pair
size_tracks 120 25
pin INP inout right 1 115 16
pin INN inout right 2 115 17
pin DP inout right 3 115 18
pin DN inout right 4 115 19
pin S inout right 5 115 20
pin B inout right 6 115 21
pattern -polarity n -ratio 4:4 -order id -dummies 1
row 0 D 0 1 0 1 1 0 1 0 D
