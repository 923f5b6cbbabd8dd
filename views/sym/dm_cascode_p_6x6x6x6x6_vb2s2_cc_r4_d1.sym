# dm_cascode_p_6x6x6x6x6_vb2s2_cc_r4_d1: symbol listing, written by lib/views.tcl from the plan that lib/magic.tcl draws (make).
# pin NAME DIRECTION SIDE ORDER X_TRACK Y_TRACK (track crossings from the prBoundary's lower-left corner)
cell dm_cascode_p_6x6x6x6x6_vb2s2_cc_r4_d1 wide-swing cascode mirror
size_tracks 221 113
pin IIN inout right 1 217 96
pin IB inout right 2 217 97
pin OUT1 inout right 3 217 98
pin OUT2 inout right 4 217 99
pin OUT3 inout right 5 217 100
pin OUT4 inout right 6 217 101
pin S inout right 7 217 102
pin B inout right 8 217 110
pattern -polarity p -vb 2/2 -ratio 6:6:6:6:6 -order cc -rows 4 -dummies 1
row 0 D 0 1 2 3 4 5 6 7 8 9 10 0 1 2 3 4 D
row 1 D 9 8 7 6 5 4 3 2 1 0 10 9 8 7 6 5 D
row 2 D 5 6 7 8 9 10 0 1 2 3 4 5 6 7 8 9 D
row 3 D 4 3 2 1 0 10 9 8 7 6 5 4 3 2 1 0 D
