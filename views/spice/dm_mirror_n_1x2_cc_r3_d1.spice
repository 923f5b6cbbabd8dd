* dm_mirror_n_1x2_cc_r3_d1: ratioed mirror, written by lib/views.tcl from the plan that lib/magic.tcl draws (make).
* pattern: -polarity n -ratio 1:2 -order cc -rows 3 -dummies 1
.subckt dm_mirror_n_1x2_cc_r3_d1 D0 D1 S B
XU0 D1 D0 S B sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
XU1 D0 D0 S B sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
XU2 D1 D0 S B sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
.ends dm_mirror_n_1x2_cc_r3_d1
