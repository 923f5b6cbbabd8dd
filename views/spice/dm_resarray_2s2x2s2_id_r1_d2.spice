* dm_resarray_2s2x2s2_id_r1_d2: resistor array, written by lib/views.tcl from the plan that lib/magic.tcl draws (make).
* pattern: -ratio 2/2:2/2 -order id -dummies 2
.subckt dm_resarray_2s2x2s2_id_r1_d2 R1A R1B R2A R2B B
XR0 R1A N0_0_0 B sky130_fd_pr__res_xhigh_po_1p41 l=7.21
XR1 R2A N1_0_0 B sky130_fd_pr__res_xhigh_po_1p41 l=7.21
XR2 N0_0_0 R1B B sky130_fd_pr__res_xhigh_po_1p41 l=7.21
XR3 N1_0_0 R2B B sky130_fd_pr__res_xhigh_po_1p41 l=7.21
XR4 R2A N1_1_0 B sky130_fd_pr__res_xhigh_po_1p41 l=7.21
XR5 R1A N0_1_0 B sky130_fd_pr__res_xhigh_po_1p41 l=7.21
XR6 N1_1_0 R2B B sky130_fd_pr__res_xhigh_po_1p41 l=7.21
XR7 N0_1_0 R1B B sky130_fd_pr__res_xhigh_po_1p41 l=7.21
.ends dm_resarray_2s2x2s2_id_r1_d2
