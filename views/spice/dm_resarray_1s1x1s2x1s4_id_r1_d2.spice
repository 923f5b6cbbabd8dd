* dm_resarray_1s1x1s2x1s4_id_r1_d2: resistor array, written by lib/views.tcl from the plan that lib/magic.tcl draws (make).
* pattern: -ratio 1/1:1/2:1/4 -order id -dummies 2
.subckt dm_resarray_1s1x1s2x1s4_id_r1_d2 R1A R1B R2A R2B R3A R3B B
XR0 R3A N2_0_0 B sky130_fd_pr__res_xhigh_po_1p41 l=7.21
XR1 R2A N1_0_0 B sky130_fd_pr__res_xhigh_po_1p41 l=7.21
XR2 N2_0_0 N2_0_1 B sky130_fd_pr__res_xhigh_po_1p41 l=7.21
XR3 R1A R1B B sky130_fd_pr__res_xhigh_po_1p41 l=7.21
XR4 N2_0_1 N2_0_2 B sky130_fd_pr__res_xhigh_po_1p41 l=7.21
XR5 N1_0_0 R2B B sky130_fd_pr__res_xhigh_po_1p41 l=7.21
XR6 N2_0_2 R3B B sky130_fd_pr__res_xhigh_po_1p41 l=7.21
.ends dm_resarray_1s1x1s2x1s4_id_r1_d2
