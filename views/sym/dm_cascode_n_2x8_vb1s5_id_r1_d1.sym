# dm_cascode_n_2x8_vb1s5_id_r1_d1: symbol listing, written by lib/views.tcl from the plan that lib/magic.tcl draws (make).
# pin NAME DIRECTION SIDE ORDER X_TRACK Y_TRACK (track crossings from the prBoundary's lower-left corner)
cell dm_cascode_n_2x8_vb1s5_id_r1_d1 wide-swing cascode mirror
size_tracks 307 30
pin IIN inout right 1 302 16
pin IB inout right 2 302 17
pin OUT1 inout right 3 302 18
pin S inout right 4 302 19
pin B inout right 5 302 26
pattern -polarity n -vb 1/5 -ratio 2:8 -order id -dummies 1
row 0 D 1 3 4 1 3 0 2 1 3 4 1 3 4 3 1 4 3 1 2 0 3 1 4 3 1 D
