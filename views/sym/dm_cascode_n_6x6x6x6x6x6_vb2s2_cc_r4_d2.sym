# dm_cascode_n_6x6x6x6x6x6_vb2s2_cc_r4_d2: symbol listing, written by lib/views.tcl from the plan that lib/magic.tcl draws (make).
# pin NAME DIRECTION SIDE ORDER X_TRACK Y_TRACK (track crossings from the prBoundary's lower-left corner)
cell dm_cascode_n_6x6x6x6x6x6_vb2s2_cc_r4_d2 wide-swing cascode mirror
size_tracks 280 123
pin IIN inout right 1 275 103
pin IB inout right 2 275 104
pin OUT1 inout right 3 275 105
pin OUT2 inout right 4 275 106
pin OUT3 inout right 5 275 107
pin OUT4 inout right 6 275 108
pin OUT5 inout right 7 275 109
pin S inout right 8 275 110
pin B inout right 9 275 119
pattern -polarity n -vb 2/2 -ratio 6:6:6:6:6:6 -order cc -rows 4 -dummies 2
row 0 D D 0 1 2 3 4 5 6 7 8 9 10 11 12 0 1 2 3 4 5 D D
row 1 D D 11 10 9 8 7 6 5 4 3 2 1 0 12 11 10 9 8 7 6 D D
row 2 D D 6 7 8 9 10 11 12 0 1 2 3 4 5 6 7 8 9 10 11 D D
row 3 D D 5 4 3 2 1 0 12 11 10 9 8 7 6 5 4 3 2 1 0 D D
