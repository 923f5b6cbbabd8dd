* dm_mirror_p_2x8_id_r1_d2_ss: ratioed mirror, written by lib/views.tcl from the plan that lib/magic.tcl draws (make).
* pattern: -polarity p -ratio 2:8 -order id -dummies 2 -split_source 1
.subckt dm_mirror_p_2x8_id_r1_d2_ss D0 D1 S0 S1 B
XU0 D1 D0 S1 B sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
XU1 D1 D0 S1 B sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
XU2 D0 D0 S0 B sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
XU3 D1 D0 S1 B sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
XU4 D1 D0 S1 B sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
XU5 D1 D0 S1 B sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
XU6 D1 D0 S1 B sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
XU7 D0 D0 S0 B sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
XU8 D1 D0 S1 B sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
XU9 D1 D0 S1 B sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
.ends dm_mirror_p_2x8_id_r1_d2_ss
