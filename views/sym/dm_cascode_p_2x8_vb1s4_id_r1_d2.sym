# dm_cascode_p_2x8_vb1s4_id_r1_d2: symbol listing, written by lib/views.tcl from the plan that lib/magic.tcl draws (make).
# pin NAME DIRECTION SIDE ORDER X_TRACK Y_TRACK (track crossings from the prBoundary's lower-left corner)
cell dm_cascode_p_2x8_vb1s4_id_r1_d2 wide-swing cascode mirror
size_tracks 316 27
pin IIN inout right 1 312 15
pin IB inout right 2 312 16
pin OUT1 inout right 3 312 17
pin S inout right 4 312 18
pin B inout right 5 312 24
pattern -polarity p -vb 1/4 -ratio 2:8 -order id -dummies 2
row 0 D D 1 3 4 1 3 0 2 1 3 4 1 3 3 1 4 3 1 2 0 3 1 4 3 1 D D
