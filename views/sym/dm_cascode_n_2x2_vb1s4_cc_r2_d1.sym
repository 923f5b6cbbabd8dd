# dm_cascode_n_2x2_vb1s4_cc_r2_d1: symbol listing, written by lib/views.tcl from the plan that lib/magic.tcl draws (make).
# pin NAME DIRECTION SIDE ORDER X_TRACK Y_TRACK (track crossings from the prBoundary's lower-left corner)
cell dm_cascode_n_2x2_vb1s4_cc_r2_d1 wide-swing cascode mirror
size_tracks 108 51
pin IIN inout right 1 103 38
pin IB inout right 2 103 39
pin OUT1 inout right 3 103 40
pin S inout right 4 103 41
pin B inout right 5 103 47
pattern -polarity n -vb 1/4 -ratio 2:2 -order cc -dummies 1
row 0 D 4 0 1 2 3 4 D
row 1 D 4 3 2 1 0 4 D
