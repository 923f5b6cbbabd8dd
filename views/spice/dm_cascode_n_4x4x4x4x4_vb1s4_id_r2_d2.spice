* dm_cascode_n_4x4x4x4x4_vb1s4_id_r2_d2: wide-swing cascode mirror, written by lib/views.tcl from the plan that lib/magic.tcl draws (make).
* pattern: -polarity n -vb 1/4 -ratio 4:4:4:4:4 -order id -rows 2 -dummies 2
.subckt dm_cascode_n_4x4x4x4x4_vb1s4_id_r2_d2 IIN IB OUT1 OUT2 OUT3 OUT4 S B
XU0 X0 IIN S B sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
XU1 X1 IIN S B sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
XU2 X2 IIN S B sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
XU3 X3 IIN S B sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
XU4 X4 IIN S B sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
XU5 IIN IB X0 B sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
XU6 OUT1 IB X1 B sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
XU7 OUT2 IB X2 B sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
XU8 OUT3 IB X3 B sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
XU9 OUT4 IB X4 B sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
XU10 IB IB N10_0_0 B sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
XU11 N10_0_0 IB N10_0_1 B sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
XU12 OUT4 IB X4 B sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
XU13 OUT3 IB X3 B sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
XU14 OUT2 IB X2 B sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
XU15 OUT1 IB X1 B sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
XU16 IIN IB X0 B sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
XU17 X4 IIN S B sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
XU18 X3 IIN S B sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
XU19 X2 IIN S B sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
XU20 X1 IIN S B sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
XU21 X0 IIN S B sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
XU22 X0 IIN S B sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
XU23 X1 IIN S B sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
XU24 X2 IIN S B sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
XU25 X3 IIN S B sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
XU26 X4 IIN S B sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
XU27 IIN IB X0 B sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
XU28 OUT1 IB X1 B sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
XU29 OUT2 IB X2 B sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
XU30 OUT3 IB X3 B sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
XU31 OUT4 IB X4 B sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
XU32 N10_0_1 IB N10_0_2 B sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
XU33 N10_0_2 IB S B sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
XU34 OUT4 IB X4 B sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
XU35 OUT3 IB X3 B sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
XU36 OUT2 IB X2 B sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
XU37 OUT1 IB X1 B sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
XU38 IIN IB X0 B sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
XU39 X4 IIN S B sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
XU40 X3 IIN S B sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
XU41 X2 IIN S B sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
XU42 X1 IIN S B sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
XU43 X0 IIN S B sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
.ends dm_cascode_n_4x4x4x4x4_vb1s4_id_r2_d2
