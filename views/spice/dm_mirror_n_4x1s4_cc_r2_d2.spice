* dm_mirror_n_4x1s4_cc_r2_d2: ratioed mirror, written by lib/views.tcl from the plan that lib/magic.tcl draws (make).
* pattern: -polarity n -ratio 4:1/4 -order cc -dummies 2
.subckt dm_mirror_n_4x1s4_cc_r2_d2 D0 D1 S B
XU0 D0 D0 S B sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
XU1 D1 D0 N1_0_0 B sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
XU2 D0 D0 S B sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
XU3 N1_0_0 D0 N1_0_1 B sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
XU4 N1_0_1 D0 N1_0_2 B sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
XU5 D0 D0 S B sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
XU6 N1_0_2 D0 S B sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
XU7 D0 D0 S B sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
.ends dm_mirror_n_4x1s4_cc_r2_d2
