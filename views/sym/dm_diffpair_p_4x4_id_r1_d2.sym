# dm_diffpair_p_4x4_id_r1_d2: symbol listing, written by lib/views.tcl from the plan that lib/magic.tcl draws (make).
# pin NAME DIRECTION SIDE ORDER X_TRACK Y_TRACK (track crossings from the prBoundary's lower-left corner)
cell dm_diffpair_p_4x4_id_r1_d2 differential pair
size_tracks 140 23
pin INP inout right 1 136 15
pin INN inout right 2 136 16
pin DP inout right 3 136 17
pin DN inout right 4 136 18
pin S inout right 5 136 19
pin B inout right 6 136 20
pattern -polarity p -ratio 4:4 -order id -dummies 2
row 0 D D 0 1 0 1 1 0 1 0 D D
