* latch start-up after the review's probe: nfet injectors with gate X pull VBP and VCP to VSSU; the release nfet
* (gate VBN) pulls X to VSSU; a keeper of 8 pfet units in series with gates G holds X high; an inverter drives G
* from X; 8 pfet units as a capacitor from VDD preset X high and 8 nfet units from VSSU preset G low during the ramp;
* 29 units
XINA VBP X VSSU VSSU sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
XINB VCP X VSSU VSSU sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
XREL X VBN VSSU VSSU sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
XKP1 KP1 G VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
XKP2 KP2 G KP1 VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
XKP3 KP3 G KP2 VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
XKP4 KP4 G KP3 VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
XKP5 KP5 G KP4 VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
XKP6 KP6 G KP5 VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
XKP7 KP7 G KP6 VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
XKP8 X G KP7 VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
XIVP G X VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
XIVN G X VSSU VSSU sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
XCX1 VDD X VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
XCX2 VDD X VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
XCX3 VDD X VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
XCX4 VDD X VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
XCX5 VDD X VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
XCX6 VDD X VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
XCX7 VDD X VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
XCX8 VDD X VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
XCG1 VSSU G VSSU VSSU sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
XCG2 VSSU G VSSU VSSU sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
XCG3 VSSU G VSSU VSSU sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
XCG4 VSSU G VSSU VSSU sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
XCG5 VSSU G VSSU VSSU sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
XCG6 VSSU G VSSU VSSU sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
XCG7 VSSU G VSSU VSSU sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
XCG8 VSSU G VSSU VSSU sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
