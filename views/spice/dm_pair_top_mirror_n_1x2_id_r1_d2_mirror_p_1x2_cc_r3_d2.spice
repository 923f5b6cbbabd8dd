* dm_pair_top_mirror_n_1x2_id_r1_d2_mirror_p_1x2_cc_r3_d2: dm_mirror_n_1x2_id_r1_d2 and dm_mirror_p_1x2_cc_r3_d2 abutted (top), written by lib/views.tcl from the plan that lib/magic.tcl draws (make).
* dm_mirror_n_1x2_id_r1_d2: ratioed mirror, written by lib/views.tcl from the plan that lib/magic.tcl draws (make).
* pattern: -polarity n -ratio 1:2 -order id -dummies 2
.subckt dm_mirror_n_1x2_id_r1_d2 D0 D1 S B
XU0 D1 D0 S B sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
XU1 D0 D0 S B sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
XU2 D1 D0 S B sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
.ends dm_mirror_n_1x2_id_r1_d2
* dm_mirror_p_1x2_cc_r3_d2: ratioed mirror, written by lib/views.tcl from the plan that lib/magic.tcl draws (make).
* pattern: -polarity p -ratio 1:2 -order cc -rows 3 -dummies 2
.subckt dm_mirror_p_1x2_cc_r3_d2 D0 D1 S B
XU0 D1 D0 S B sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
XU1 D0 D0 S B sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
XU2 D1 D0 S B sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
.ends dm_mirror_p_1x2_cc_r3_d2
.subckt dm_pair_top_mirror_n_1x2_id_r1_d2_mirror_p_1x2_cc_r3_d2 A_D0 A_D1 A_S A_B B_D0 B_D1 B_S B_B
XA A_D0 A_D1 A_S A_B dm_mirror_n_1x2_id_r1_d2
XB B_D0 B_D1 B_S B_B dm_mirror_p_1x2_cc_r3_d2
.ends dm_pair_top_mirror_n_1x2_id_r1_d2_mirror_p_1x2_cc_r3_d2
