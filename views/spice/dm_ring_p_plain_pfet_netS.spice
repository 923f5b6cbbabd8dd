* dm_ring_p_plain_pfet_netS: guard ring around dm_plain_pfet, written by lib/views.tcl from the plan that lib/magic.tcl draws (make).
* pattern: -cell dm_plain_pfet -polarity p -net S
* dm_plain_pfet: a plain hand-drawn cell (leaf/dm_plain_pfet.mag): one pfet unit, its source, gate and drain on met2
* pins; its body is the n-well, which the guard ring that wraps it ties to a port.
.subckt dm_plain_pfet S G D B
XU0 D G S B sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
.ends dm_plain_pfet
.subckt dm_ring_p_plain_pfet_netS S G D
X0 S G D S dm_plain_pfet
.ends dm_ring_p_plain_pfet_netS
