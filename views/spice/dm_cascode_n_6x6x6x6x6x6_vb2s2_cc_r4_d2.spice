* dm_cascode_n_6x6x6x6x6x6_vb2s2_cc_r4_d2: wide-swing cascode mirror, written by lib/views.tcl from the plan that lib/magic.tcl draws (make).
* pattern: -polarity n -vb 2/2 -ratio 6:6:6:6:6:6 -order cc -rows 4 -dummies 2
.subckt dm_cascode_n_6x6x6x6x6x6_vb2s2_cc_r4_d2 IIN IB OUT1 OUT2 OUT3 OUT4 OUT5 S B
XU0 X0 IIN S B sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
XU1 X1 IIN S B sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
XU2 X2 IIN S B sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
XU3 X3 IIN S B sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
XU4 X4 IIN S B sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
XU5 X5 IIN S B sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
XU6 IIN IB X0 B sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
XU7 OUT1 IB X1 B sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
XU8 OUT2 IB X2 B sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
XU9 OUT3 IB X3 B sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
XU10 OUT4 IB X4 B sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
XU11 OUT5 IB X5 B sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
XU12 IB IB N12_0_0 B sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
XU13 X0 IIN S B sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
XU14 X1 IIN S B sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
XU15 X2 IIN S B sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
XU16 X3 IIN S B sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
XU17 X4 IIN S B sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
XU18 X5 IIN S B sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
XU19 OUT5 IB X5 B sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
XU20 OUT4 IB X4 B sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
XU21 OUT3 IB X3 B sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
XU22 OUT2 IB X2 B sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
XU23 OUT1 IB X1 B sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
XU24 IIN IB X0 B sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
XU25 X5 IIN S B sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
XU26 X4 IIN S B sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
XU27 X3 IIN S B sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
XU28 X2 IIN S B sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
XU29 X1 IIN S B sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
XU30 X0 IIN S B sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
XU31 N12_0_0 IB S B sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
XU32 OUT5 IB X5 B sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
XU33 OUT4 IB X4 B sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
XU34 OUT3 IB X3 B sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
XU35 OUT2 IB X2 B sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
XU36 OUT1 IB X1 B sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
XU37 IIN IB X0 B sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
XU38 IIN IB X0 B sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
XU39 OUT1 IB X1 B sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
XU40 OUT2 IB X2 B sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
XU41 OUT3 IB X3 B sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
XU42 OUT4 IB X4 B sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
XU43 OUT5 IB X5 B sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
XU44 IB IB N12_1_0 B sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
XU45 X0 IIN S B sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
XU46 X1 IIN S B sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
XU47 X2 IIN S B sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
XU48 X3 IIN S B sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
XU49 X4 IIN S B sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
XU50 X5 IIN S B sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
XU51 IIN IB X0 B sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
XU52 OUT1 IB X1 B sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
XU53 OUT2 IB X2 B sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
XU54 OUT3 IB X3 B sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
XU55 OUT4 IB X4 B sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
XU56 OUT5 IB X5 B sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
XU57 X5 IIN S B sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
XU58 X4 IIN S B sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
XU59 X3 IIN S B sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
XU60 X2 IIN S B sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
XU61 X1 IIN S B sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
XU62 X0 IIN S B sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
XU63 N12_1_0 IB S B sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
XU64 OUT5 IB X5 B sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
XU65 OUT4 IB X4 B sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
XU66 OUT3 IB X3 B sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
XU67 OUT2 IB X2 B sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
XU68 OUT1 IB X1 B sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
XU69 IIN IB X0 B sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
XU70 X5 IIN S B sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
XU71 X4 IIN S B sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
XU72 X3 IIN S B sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
XU73 X2 IIN S B sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
XU74 X1 IIN S B sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
XU75 X0 IIN S B sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
.ends dm_cascode_n_6x6x6x6x6x6_vb2s2_cc_r4_d2
