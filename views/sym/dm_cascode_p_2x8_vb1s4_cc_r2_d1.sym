# dm_cascode_p_2x8_vb1s4_cc_r2_d1: symbol listing, written by lib/views.tcl from the plan that lib/magic.tcl draws (make).
# pin NAME DIRECTION SIDE ORDER X_TRACK Y_TRACK (track crossings from the prBoundary's lower-left corner)
cell dm_cascode_p_2x8_vb1s4_cc_r2_d1 wide-swing cascode mirror
size_tracks 172 49
pin IIN inout right 1 168 37
pin IB inout right 2 168 38
pin OUT1 inout right 3 168 39
pin S inout right 4 168 40
pin B inout right 5 168 46
pattern -polarity p -vb 1/4 -ratio 2:8 -order cc -dummies 1
row 0 D 1 3 4 1 3 0 2 1 3 4 1 3 D
row 1 D 3 1 4 3 1 2 0 3 1 4 3 1 D
