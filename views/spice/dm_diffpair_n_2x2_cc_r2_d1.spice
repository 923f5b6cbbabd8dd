* dm_diffpair_n_2x2_cc_r2_d1: differential pair, written by lib/views.tcl from the plan that lib/magic.tcl draws (make).
* pattern: -polarity n -ratio 2:2 -order cc -dummies 1
.subckt dm_diffpair_n_2x2_cc_r2_d1 INP INN DP DN S B
XU0 DP INP S B sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
XU1 DN INN S B sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
XU2 DN INN S B sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
XU3 DP INP S B sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
.ends dm_diffpair_n_2x2_cc_r2_d1
