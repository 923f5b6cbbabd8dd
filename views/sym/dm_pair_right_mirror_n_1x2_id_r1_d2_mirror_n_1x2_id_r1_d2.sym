# dm_pair_right_mirror_n_1x2_id_r1_d2_mirror_n_1x2_id_r1_d2: symbol listing, written by lib/views.tcl from the plan that lib/magic.tcl draws (make).
# pin NAME DIRECTION SIDE ORDER X_TRACK Y_TRACK (track crossings from the prBoundary's lower-left corner)
cell dm_pair_right_mirror_n_1x2_id_r1_d2_mirror_n_1x2_id_r1_d2 abutted pair
size_tracks 174 23
pin A_D0 inout right 1 82 16
pin A_D1 inout right 2 82 17
pin A_S inout right 3 82 18
pin AB_B inout right 4 82 19
pin B_D0 inout right 5 169 16
pin B_D1 inout right 6 169 17
pin B_S inout right 7 169 18
pattern -a dm_mirror_n_1x2_id_r1_d2 -b dm_mirror_n_1x2_id_r1_d2 -side right
wraps dm_mirror_n_1x2_id_r1_d2 at_tracks 0 0
wraps dm_mirror_n_1x2_id_r1_d2 at_tracks 87 0
