* dm_resarray_1s2x1s2_cc_r2_d1: resistor array, written by lib/views.tcl from the plan that lib/magic.tcl draws (make).
* pattern: -ratio 1/2:1/2 -order cc -dummies 1
.subckt dm_resarray_1s2x1s2_cc_r2_d1 R1A R1B R2A R2B B
XR0 R1A N0_0_0 B sky130_fd_pr__res_xhigh_po_1p41 l=7.21
XR1 R2A N1_0_0 B sky130_fd_pr__res_xhigh_po_1p41 l=7.21
XR2 N1_0_0 R2B B sky130_fd_pr__res_xhigh_po_1p41 l=7.21
XR3 N0_0_0 R1B B sky130_fd_pr__res_xhigh_po_1p41 l=7.21
.ends dm_resarray_1s2x1s2_cc_r2_d1
