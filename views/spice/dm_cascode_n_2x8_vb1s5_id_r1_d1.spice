* dm_cascode_n_2x8_vb1s5_id_r1_d1: wide-swing cascode mirror, written by lib/views.tcl from the plan that lib/magic.tcl draws (make).
* pattern: -polarity n -vb 1/5 -ratio 2:8 -order id -dummies 1
.subckt dm_cascode_n_2x8_vb1s5_id_r1_d1 IIN IB OUT1 S B
XU0 X1 IIN S B sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
XU1 OUT1 IB X1 B sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
XU2 IB IB N4_0_0 B sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
XU3 X1 IIN S B sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
XU4 OUT1 IB X1 B sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
XU5 X0 IIN S B sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
XU6 IIN IB X0 B sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
XU7 X1 IIN S B sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
XU8 OUT1 IB X1 B sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
XU9 N4_0_0 IB N4_0_1 B sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
XU10 X1 IIN S B sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
XU11 OUT1 IB X1 B sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
XU12 N4_0_1 IB N4_0_2 B sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
XU13 OUT1 IB X1 B sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
XU14 X1 IIN S B sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
XU15 N4_0_2 IB N4_0_3 B sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
XU16 OUT1 IB X1 B sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
XU17 X1 IIN S B sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
XU18 IIN IB X0 B sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
XU19 X0 IIN S B sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
XU20 OUT1 IB X1 B sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
XU21 X1 IIN S B sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
XU22 N4_0_3 IB S B sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
XU23 OUT1 IB X1 B sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
XU24 X1 IIN S B sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
.ends dm_cascode_n_2x8_vb1s5_id_r1_d1
