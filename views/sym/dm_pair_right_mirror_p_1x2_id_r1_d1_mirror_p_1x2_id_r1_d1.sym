# dm_pair_right_mirror_p_1x2_id_r1_d1_mirror_p_1x2_id_r1_d1: symbol listing, written by lib/views.tcl from the plan that lib/magic.tcl draws (make).
# pin NAME DIRECTION SIDE ORDER X_TRACK Y_TRACK (track crossings from the prBoundary's lower-left corner)
cell dm_pair_right_mirror_p_1x2_id_r1_d1_mirror_p_1x2_id_r1_d1 abutted pair
size_tracks 126 21
pin A_D0 inout right 1 59 15
pin A_D1 inout right 2 59 16
pin A_S inout right 3 59 17
pin AB_B inout right 4 59 18
pin B_D0 inout right 5 122 15
pin B_D1 inout right 6 122 16
pin B_S inout right 7 122 17
pin AB_B inout right 8 122 18
pattern -a dm_mirror_p_1x2_id_r1_d1 -b dm_mirror_p_1x2_id_r1_d1 -side right
wraps dm_mirror_p_1x2_id_r1_d1 at_tracks 0 0
wraps dm_mirror_p_1x2_id_r1_d1 at_tracks 63 0
