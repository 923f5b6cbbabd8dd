# dm_pair_right_mirror_p_1x2_cc_r3_d2_mirror_p_1x2_cc_r3_d2: symbol listing, written by lib/views.tcl from the plan that lib/magic.tcl draws (make).
# pin NAME DIRECTION SIDE ORDER X_TRACK Y_TRACK (track crossings from the prBoundary's lower-left corner)
cell dm_pair_right_mirror_p_1x2_cc_r3_d2_mirror_p_1x2_cc_r3_d2 abutted pair
size_tracks 134 53
pin A_D0 inout right 1 63 47
pin A_D1 inout right 2 63 48
pin A_S inout right 3 63 49
pin AB_B inout right 4 63 50
pin B_D0 inout right 5 130 47
pin B_D1 inout right 6 130 48
pin B_S inout right 7 130 49
pattern -a dm_mirror_p_1x2_cc_r3_d2 -b dm_mirror_p_1x2_cc_r3_d2 -side right
wraps dm_mirror_p_1x2_cc_r3_d2 at_tracks 0 0
wraps dm_mirror_p_1x2_cc_r3_d2 at_tracks 67 0
