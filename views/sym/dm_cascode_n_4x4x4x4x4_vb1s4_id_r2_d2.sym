# dm_cascode_n_4x4x4x4x4_vb1s4_id_r2_d2: symbol listing, written by lib/views.tcl from the plan that lib/magic.tcl draws (make).
# pin NAME DIRECTION SIDE ORDER X_TRACK Y_TRACK (track crossings from the prBoundary's lower-left corner)
cell dm_cascode_n_4x4x4x4x4_vb1s4_id_r2_d2 wide-swing cascode mirror
size_tracks 312 63
pin IIN inout right 1 307 44
pin IB inout right 2 307 45
pin OUT1 inout right 3 307 46
pin OUT2 inout right 4 307 47
pin OUT3 inout right 5 307 48
pin OUT4 inout right 6 307 49
pin S inout right 7 307 50
pin B inout right 8 307 59
pattern -polarity n -vb 1/4 -ratio 4:4:4:4:4 -order id -rows 2 -dummies 2
row 0 D D 0 1 2 3 4 5 6 7 8 9 10 10 9 8 7 6 5 4 3 2 1 0 D D
row 1 D D 0 1 2 3 4 5 6 7 8 9 10 10 9 8 7 6 5 4 3 2 1 0 D D
