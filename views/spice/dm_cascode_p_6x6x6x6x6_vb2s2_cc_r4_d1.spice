* dm_cascode_p_6x6x6x6x6_vb2s2_cc_r4_d1: wide-swing cascode mirror, written by lib/views.tcl from the plan that lib/magic.tcl draws (make).
* pattern: -polarity p -vb 2/2 -ratio 6:6:6:6:6 -order cc -rows 4 -dummies 1
.subckt dm_cascode_p_6x6x6x6x6_vb2s2_cc_r4_d1 IIN IB OUT1 OUT2 OUT3 OUT4 S B
XU0 X0 IIN S B sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
XU1 X1 IIN S B sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
XU2 X2 IIN S B sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
XU3 X3 IIN S B sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
XU4 X4 IIN S B sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
XU5 IIN IB X0 B sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
XU6 OUT1 IB X1 B sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
XU7 OUT2 IB X2 B sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
XU8 OUT3 IB X3 B sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
XU9 OUT4 IB X4 B sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
XU10 IB IB N10_0_0 B sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
XU11 X0 IIN S B sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
XU12 X1 IIN S B sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
XU13 X2 IIN S B sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
XU14 X3 IIN S B sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
XU15 X4 IIN S B sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
XU16 OUT4 IB X4 B sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
XU17 OUT3 IB X3 B sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
XU18 OUT2 IB X2 B sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
XU19 OUT1 IB X1 B sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
XU20 IIN IB X0 B sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
XU21 X4 IIN S B sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
XU22 X3 IIN S B sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
XU23 X2 IIN S B sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
XU24 X1 IIN S B sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
XU25 X0 IIN S B sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
XU26 N10_0_0 IB S B sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
XU27 OUT4 IB X4 B sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
XU28 OUT3 IB X3 B sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
XU29 OUT2 IB X2 B sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
XU30 OUT1 IB X1 B sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
XU31 IIN IB X0 B sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
XU32 IIN IB X0 B sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
XU33 OUT1 IB X1 B sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
XU34 OUT2 IB X2 B sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
XU35 OUT3 IB X3 B sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
XU36 OUT4 IB X4 B sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
XU37 IB IB N10_1_0 B sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
XU38 X0 IIN S B sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
XU39 X1 IIN S B sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
XU40 X2 IIN S B sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
XU41 X3 IIN S B sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
XU42 X4 IIN S B sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
XU43 IIN IB X0 B sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
XU44 OUT1 IB X1 B sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
XU45 OUT2 IB X2 B sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
XU46 OUT3 IB X3 B sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
XU47 OUT4 IB X4 B sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
XU48 X4 IIN S B sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
XU49 X3 IIN S B sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
XU50 X2 IIN S B sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
XU51 X1 IIN S B sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
XU52 X0 IIN S B sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
XU53 N10_1_0 IB S B sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
XU54 OUT4 IB X4 B sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
XU55 OUT3 IB X3 B sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
XU56 OUT2 IB X2 B sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
XU57 OUT1 IB X1 B sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
XU58 IIN IB X0 B sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
XU59 X4 IIN S B sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
XU60 X3 IIN S B sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
XU61 X2 IIN S B sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
XU62 X1 IIN S B sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
XU63 X0 IIN S B sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
.ends dm_cascode_p_6x6x6x6x6_vb2s2_cc_r4_d1
