* dm_ring_n_plain_res_netSUB: guard ring around dm_plain_res, written by lib/views.tcl from the plan that lib/magic.tcl draws (make).
* pattern: -cell dm_plain_res -polarity n -net SUB
* dm_plain_res: a plain hand-drawn cell (leaf/dm_plain_res.mag): one res_xhigh_po unit (leaf/dm_runit.mag:
* w = 1.41 um, drawn body 7.05 um, contact heads 2.16 um at both ends; the kit extracts l = 7.21 um, the body plus
* 0.08 um at each end to the contact cut), its ends on met2 pins A and B; SUB is a
* met2 pin for the substrate, which the guard ring that wraps it ties to the ring.
.subckt dm_plain_res A B SUB
XR0 A B SUB sky130_fd_pr__res_xhigh_po_1p41 l=7.21
.ends dm_plain_res
.subckt dm_ring_n_plain_res_netSUB A B SUB
X0 A B SUB dm_plain_res
.ends dm_ring_n_plain_res_netSUB
