* dm_mirror_n_1s5x8_id_r1_d1_ss: ratioed mirror, written by lib/views.tcl from the plan that lib/magic.tcl draws (make).
* pattern: -polarity n -ratio 1/5:8 -order id -dummies 1 -split_source 1
.subckt dm_mirror_n_1s5x8_id_r1_d1_ss D0 D1 S0 S1 B
XU0 D1 D0 S1 B sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
XU1 D0 D0 N0_0_0 B sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
XU2 D1 D0 S1 B sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
XU3 D1 D0 S1 B sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
XU4 N0_0_0 D0 N0_0_1 B sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
XU5 D1 D0 S1 B sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
XU6 N0_0_1 D0 N0_0_2 B sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
XU7 D1 D0 S1 B sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
XU8 N0_0_2 D0 N0_0_3 B sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
XU9 D1 D0 S1 B sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
XU10 D1 D0 S1 B sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
XU11 N0_0_3 D0 S0 B sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
XU12 D1 D0 S1 B sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
.ends dm_mirror_n_1s5x8_id_r1_d1_ss
