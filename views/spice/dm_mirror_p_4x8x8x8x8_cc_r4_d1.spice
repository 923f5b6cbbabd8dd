* dm_mirror_p_4x8x8x8x8_cc_r4_d1: ratioed mirror, written by lib/views.tcl from the plan that lib/magic.tcl draws (make).
* pattern: -polarity p -ratio 4:8:8:8:8 -order cc -rows 4 -dummies 1
.subckt dm_mirror_p_4x8x8x8x8_cc_r4_d1 D0 D1 D2 D3 D4 S B
XU0 D1 D0 S B sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
XU1 D2 D0 S B sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
XU2 D3 D0 S B sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
XU3 D4 D0 S B sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
XU4 D0 D0 S B sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
XU5 D1 D0 S B sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
XU6 D2 D0 S B sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
XU7 D3 D0 S B sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
XU8 D4 D0 S B sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
XU9 D4 D0 S B sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
XU10 D3 D0 S B sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
XU11 D2 D0 S B sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
XU12 D1 D0 S B sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
XU13 D0 D0 S B sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
XU14 D4 D0 S B sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
XU15 D3 D0 S B sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
XU16 D2 D0 S B sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
XU17 D1 D0 S B sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
XU18 D1 D0 S B sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
XU19 D2 D0 S B sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
XU20 D3 D0 S B sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
XU21 D4 D0 S B sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
XU22 D0 D0 S B sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
XU23 D1 D0 S B sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
XU24 D2 D0 S B sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
XU25 D3 D0 S B sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
XU26 D4 D0 S B sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
XU27 D4 D0 S B sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
XU28 D3 D0 S B sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
XU29 D2 D0 S B sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
XU30 D1 D0 S B sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
XU31 D0 D0 S B sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
XU32 D4 D0 S B sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
XU33 D3 D0 S B sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
XU34 D2 D0 S B sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
XU35 D1 D0 S B sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
.ends dm_mirror_p_4x8x8x8x8_cc_r4_d1
