# dm_cascode_n_4x4x4x4x4_vb1s4_cc_r2_d1: symbol listing, written by lib/views.tcl from the plan that lib/magic.tcl draws (make).
# pin NAME DIRECTION SIDE ORDER X_TRACK Y_TRACK (track crossings from the prBoundary's lower-left corner)
cell dm_cascode_n_4x4x4x4x4_vb1s4_cc_r2_d1 wide-swing cascode mirror
size_tracks 290 63
pin IIN inout right 1 285 44
pin IB inout right 2 285 45
pin OUT1 inout right 3 285 46
pin OUT2 inout right 4 285 47
pin OUT3 inout right 5 285 48
pin OUT4 inout right 6 285 49
pin S inout right 7 285 50
pin B inout right 8 285 59
pattern -polarity n -vb 1/4 -ratio 4:4:4:4:4 -order cc -dummies 1
row 0 D 0 1 2 3 4 5 6 7 8 9 10 0 1 2 3 4 5 6 7 8 9 10 D
row 1 D 10 9 8 7 6 5 4 3 2 1 0 10 9 8 7 6 5 4 3 2 1 0 D
