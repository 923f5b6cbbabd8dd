* dm_diffpair_n_8x8_t4_cc_r2_d1: differential pair, written by lib/views.tcl from the plan that lib/magic.tcl draws (make).
* pattern: -polarity n -tail 4 -ratio 8:8 -order cc -dummies 1
.subckt dm_diffpair_n_8x8_t4_cc_r2_d1 INP INN DP DN S B TAIL
XU0 DP INP S B sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
XU1 DN INN S B sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
XU2 S TAIL B B sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
XU3 DP INP S B sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
XU4 DN INN S B sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
XU5 DP INP S B sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
XU6 DN INN S B sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
XU7 S TAIL B B sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
XU8 DP INP S B sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
XU9 DN INN S B sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
XU10 DN INN S B sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
XU11 DP INP S B sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
XU12 S TAIL B B sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
XU13 DN INN S B sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
XU14 DP INP S B sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
XU15 DN INN S B sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
XU16 DP INP S B sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
XU17 S TAIL B B sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
XU18 DN INN S B sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
XU19 DP INP S B sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
.ends dm_diffpair_n_8x8_t4_cc_r2_d1
