# dm_cascode_n_2x8_vb1s4_cc_r2_d2: symbol listing, written by lib/views.tcl from the plan that lib/magic.tcl draws (make).
# pin NAME DIRECTION SIDE ORDER X_TRACK Y_TRACK (track crossings from the prBoundary's lower-left corner)
cell dm_cascode_n_2x8_vb1s4_cc_r2_d2 wide-swing cascode mirror
size_tracks 196 51
pin IIN inout right 1 191 38
pin IB inout right 2 191 39
pin OUT1 inout right 3 191 40
pin S inout right 4 191 41
pin B inout right 5 191 47
pattern -polarity n -vb 1/4 -ratio 2:8 -order cc -dummies 2
row 0 D D 1 3 4 1 3 0 2 1 3 4 1 3 D D
row 1 D D 3 1 4 3 1 2 0 3 1 4 3 1 D D
