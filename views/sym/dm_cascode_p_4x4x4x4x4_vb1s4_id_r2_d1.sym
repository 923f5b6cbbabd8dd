# dm_cascode_p_4x4x4x4x4_vb1s4_id_r2_d1: symbol listing, written by lib/views.tcl from the plan that lib/magic.tcl draws (make).
# pin NAME DIRECTION SIDE ORDER X_TRACK Y_TRACK (track crossings from the prBoundary's lower-left corner)
cell dm_cascode_p_4x4x4x4x4_vb1s4_id_r2_d1 wide-swing cascode mirror
size_tracks 288 61
pin IIN inout right 1 284 43
pin IB inout right 2 284 44
pin OUT1 inout right 3 284 45
pin OUT2 inout right 4 284 46
pin OUT3 inout right 5 284 47
pin OUT4 inout right 6 284 48
pin S inout right 7 284 49
pin B inout right 8 284 58
pattern -polarity p -vb 1/4 -ratio 4:4:4:4:4 -order id -rows 2 -dummies 1
row 0 D 0 1 2 3 4 5 6 7 8 9 10 10 9 8 7 6 5 4 3 2 1 0 D
row 1 D 0 1 2 3 4 5 6 7 8 9 10 10 9 8 7 6 5 4 3 2 1 0 D
