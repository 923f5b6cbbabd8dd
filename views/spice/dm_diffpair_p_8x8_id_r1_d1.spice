* dm_diffpair_p_8x8_id_r1_d1: differential pair, written by lib/views.tcl from the plan that lib/magic.tcl draws (make).
* pattern: -polarity p -ratio 8:8 -order id -dummies 1
.subckt dm_diffpair_p_8x8_id_r1_d1 INP INN DP DN S B
XU0 DP INP S B sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
XU1 DN INN S B sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
XU2 DP INP S B sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
XU3 DN INN S B sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
XU4 DP INP S B sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
XU5 DN INN S B sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
XU6 DP INP S B sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
XU7 DN INN S B sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
XU8 DN INN S B sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
XU9 DP INP S B sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
XU10 DN INN S B sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
XU11 DP INP S B sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
XU12 DN INN S B sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
XU13 DP INP S B sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
XU14 DN INN S B sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
XU15 DP INP S B sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
.ends dm_diffpair_p_8x8_id_r1_d1
