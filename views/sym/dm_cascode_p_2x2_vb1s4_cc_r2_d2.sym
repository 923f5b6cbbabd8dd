# dm_cascode_p_2x2_vb1s4_cc_r2_d2: symbol listing, written by lib/views.tcl from the plan that lib/magic.tcl draws (make).
# pin NAME DIRECTION SIDE ORDER X_TRACK Y_TRACK (track crossings from the prBoundary's lower-left corner)
cell dm_cascode_p_2x2_vb1s4_cc_r2_d2 wide-swing cascode mirror
size_tracks 128 49
pin IIN inout right 1 124 37
pin IB inout right 2 124 38
pin OUT1 inout right 3 124 39
pin S inout right 4 124 40
pin B inout right 5 124 46
pattern -polarity p -vb 1/4 -ratio 2:2 -order cc -dummies 2
row 0 D D 4 0 1 2 3 4 D D
row 1 D D 4 3 2 1 0 4 D D
