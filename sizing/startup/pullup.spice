* conventional start-up: a pull-up of 32 pfet units in series with its gates on VSS, always on, holds X high
* until the release nfet (gate VBN) pulls X to VSSU; two nfet injectors with gate X pull VBP and VCP to VSSU;
* 35 units
XPU1 PU1 VSSU VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
XPU2 PU2 VSSU PU1 VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
XPU3 PU3 VSSU PU2 VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
XPU4 PU4 VSSU PU3 VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
XPU5 PU5 VSSU PU4 VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
XPU6 PU6 VSSU PU5 VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
XPU7 PU7 VSSU PU6 VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
XPU8 PU8 VSSU PU7 VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
XPU9 PU9 VSSU PU8 VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
XPU10 PU10 VSSU PU9 VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
XPU11 PU11 VSSU PU10 VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
XPU12 PU12 VSSU PU11 VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
XPU13 PU13 VSSU PU12 VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
XPU14 PU14 VSSU PU13 VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
XPU15 PU15 VSSU PU14 VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
XPU16 PU16 VSSU PU15 VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
XPU17 PU17 VSSU PU16 VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
XPU18 PU18 VSSU PU17 VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
XPU19 PU19 VSSU PU18 VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
XPU20 PU20 VSSU PU19 VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
XPU21 PU21 VSSU PU20 VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
XPU22 PU22 VSSU PU21 VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
XPU23 PU23 VSSU PU22 VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
XPU24 PU24 VSSU PU23 VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
XPU25 PU25 VSSU PU24 VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
XPU26 PU26 VSSU PU25 VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
XPU27 PU27 VSSU PU26 VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
XPU28 PU28 VSSU PU27 VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
XPU29 PU29 VSSU PU28 VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
XPU30 PU30 VSSU PU29 VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
XPU31 PU31 VSSU PU30 VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
XPU32 X VSSU PU31 VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
XREL X VBN VSSU VSSU sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
XINA VBP X VSSU VSSU sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
XINB VCP X VSSU VSSU sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
