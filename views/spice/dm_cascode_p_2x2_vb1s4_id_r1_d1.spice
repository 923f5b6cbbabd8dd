* dm_cascode_p_2x2_vb1s4_id_r1_d1: wide-swing cascode mirror, written by lib/views.tcl from the plan that lib/magic.tcl draws (make).
* pattern: -polarity p -vb 1/4 -ratio 2:2 -order id -dummies 1
.subckt dm_cascode_p_2x2_vb1s4_id_r1_d1 IIN IB OUT1 S B
XU0 IB IB N4_0_0 B sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
XU1 X0 IIN S B sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
XU2 X1 IIN S B sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
XU3 IIN IB X0 B sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
XU4 OUT1 IB X1 B sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
XU5 N4_0_0 IB N4_0_1 B sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
XU6 N4_0_1 IB N4_0_2 B sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
XU7 OUT1 IB X1 B sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
XU8 IIN IB X0 B sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
XU9 X1 IIN S B sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
XU10 X0 IIN S B sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
XU11 N4_0_2 IB S B sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
.ends dm_cascode_p_2x2_vb1s4_id_r1_d1
