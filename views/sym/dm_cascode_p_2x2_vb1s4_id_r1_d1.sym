# dm_cascode_p_2x2_vb1s4_id_r1_d1: symbol listing, written by lib/views.tcl from the plan that lib/magic.tcl draws (make).
# pin NAME DIRECTION SIDE ORDER X_TRACK Y_TRACK (track crossings from the prBoundary's lower-left corner)
cell dm_cascode_p_2x2_vb1s4_id_r1_d1 wide-swing cascode mirror
size_tracks 162 27
pin IIN inout right 1 158 15
pin IB inout right 2 158 16
pin OUT1 inout right 3 158 17
pin S inout right 4 158 18
pin B inout right 5 158 24
pattern -polarity p -vb 1/4 -ratio 2:2 -order id -dummies 1
row 0 D 4 0 1 2 3 4 4 3 2 1 0 4 D
