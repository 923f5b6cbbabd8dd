* dm_diffpair_p_2x2_cc_r2_d2: differential pair, written by lib/views.tcl from the plan that lib/magic.tcl draws (make).
* pattern: -polarity p -ratio 2:2 -order cc -dummies 2
.subckt dm_diffpair_p_2x2_cc_r2_d2 INP INN DP DN S B
XU0 DP INP S B sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
XU1 DN INN S B sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
XU2 DN INN S B sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
XU3 DP INP S B sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
.ends dm_diffpair_p_2x2_cc_r2_d2
