* dm_mirror_p_2x8_id_r1_d2: ratioed mirror, written by lib/views.tcl from the plan that lib/magic.tcl draws (make).
* pattern: -polarity p -ratio 2:8 -order id -dummies 2
.subckt dm_mirror_p_2x8_id_r1_d2 D0 D1 S B
XU0 D1 D0 S B sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
XU1 D1 D0 S B sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
XU2 D0 D0 S B sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
XU3 D1 D0 S B sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
XU4 D1 D0 S B sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
XU5 D1 D0 S B sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
XU6 D1 D0 S B sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
XU7 D0 D0 S B sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
XU8 D1 D0 S B sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
XU9 D1 D0 S B sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
.ends dm_mirror_p_2x8_id_r1_d2
