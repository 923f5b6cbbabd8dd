# dm_diffpair_p_2x2_id_r1_d1: symbol listing, written by lib/views.tcl from the plan that lib/magic.tcl draws (make).
# pin NAME DIRECTION SIDE ORDER X_TRACK Y_TRACK (track crossings from the prBoundary's lower-left corner)
cell dm_diffpair_p_2x2_id_r1_d1 differential pair
size_tracks 74 23
pin INP inout right 1 70 15
pin INN inout right 2 70 16
pin DP inout right 3 70 17
pin DN inout right 4 70 18
pin S inout right 5 70 19
pin B inout right 6 70 20
pattern -polarity p -ratio 2:2 -order id -dummies 1
row 0 D 0 1 1 0 D
