# dm_cascode_n_2x2_vb1s4_id_r1_d2: symbol listing, written by lib/views.tcl from the plan that lib/magic.tcl draws (make).
# pin NAME DIRECTION SIDE ORDER X_TRACK Y_TRACK (track crossings from the prBoundary's lower-left corner)
cell dm_cascode_n_2x2_vb1s4_id_r1_d2 wide-swing cascode mirror
size_tracks 186 29
pin IIN inout right 1 181 16
pin IB inout right 2 181 17
pin OUT1 inout right 3 181 18
pin S inout right 4 181 19
pin B inout right 5 181 25
pattern -polarity n -vb 1/4 -ratio 2:2 -order id -dummies 2
row 0 D D 4 0 1 2 3 4 4 3 2 1 0 4 D D
