* dm_diffpair_n_4x4_cc_r2_d2: differential pair, written by lib/views.tcl from the plan that lib/magic.tcl draws (make).
* pattern: -polarity n -ratio 4:4 -order cc -dummies 2
.subckt dm_diffpair_n_4x4_cc_r2_d2 INP INN DP DN S B
XU0 DP INP S B sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
XU1 DN INN S B sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
XU2 DP INP S B sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
XU3 DN INN S B sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
XU4 DN INN S B sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
XU5 DP INP S B sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
XU6 DN INN S B sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
XU7 DP INP S B sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
.ends dm_diffpair_n_4x4_cc_r2_d2
