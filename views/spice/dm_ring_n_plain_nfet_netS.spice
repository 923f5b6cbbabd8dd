* dm_ring_n_plain_nfet_netS: guard ring around dm_plain_nfet, written by lib/views.tcl from the plan that lib/magic.tcl draws (make).
* pattern: -cell dm_plain_nfet -polarity n -net S
* dm_plain_nfet: a plain hand-drawn cell (leaf/dm_plain_nfet.mag): one nfet unit, its source, gate and drain on met2
* pins; its body is the substrate, which the guard ring that wraps it ties to a port.
.subckt dm_plain_nfet S G D B
XU0 D G S B sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
.ends dm_plain_nfet
.subckt dm_ring_n_plain_nfet_netS S G D
X0 S G D S dm_plain_nfet
.ends dm_ring_n_plain_nfet_netS
