# dm_diffpair_n_2x2_id_r1_d2: symbol listing, written by lib/views.tcl from the plan that lib/magic.tcl draws (make).
# pin NAME DIRECTION SIDE ORDER X_TRACK Y_TRACK (track crossings from the prBoundary's lower-left corner)
cell dm_diffpair_n_2x2_id_r1_d2 differential pair
size_tracks 98 25
pin INP inout right 1 93 16
pin INN inout right 2 93 17
pin DP inout right 3 93 18
pin DN inout right 4 93 19
pin S inout right 5 93 20
pin B inout right 6 93 21
pattern -polarity n -ratio 2:2 -order id -dummies 2
row 0 D D 0 1 1 0 D D
