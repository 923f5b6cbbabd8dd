* dm_resarray_1s2x1s4x1s8_id_r1_d1: resistor array, written by lib/views.tcl from the plan that lib/magic.tcl draws (make).
* pattern: -ratio 1/2:1/4:1/8 -order id -dummies 1
.subckt dm_resarray_1s2x1s4x1s8_id_r1_d1 R1A R1B R2A R2B R3A R3B B
XR0 R3A N2_0_0 B sky130_fd_pr__res_xhigh_po_1p41 l=7.21
XR1 R2A N1_0_0 B sky130_fd_pr__res_xhigh_po_1p41 l=7.21
XR2 N2_0_0 N2_0_1 B sky130_fd_pr__res_xhigh_po_1p41 l=7.21
XR3 R1A N0_0_0 B sky130_fd_pr__res_xhigh_po_1p41 l=7.21
XR4 N2_0_1 N2_0_2 B sky130_fd_pr__res_xhigh_po_1p41 l=7.21
XR5 N1_0_0 N1_0_1 B sky130_fd_pr__res_xhigh_po_1p41 l=7.21
XR6 N2_0_2 N2_0_3 B sky130_fd_pr__res_xhigh_po_1p41 l=7.21
XR7 N2_0_3 N2_0_4 B sky130_fd_pr__res_xhigh_po_1p41 l=7.21
XR8 N1_0_1 N1_0_2 B sky130_fd_pr__res_xhigh_po_1p41 l=7.21
XR9 N2_0_4 N2_0_5 B sky130_fd_pr__res_xhigh_po_1p41 l=7.21
XR10 N0_0_0 R1B B sky130_fd_pr__res_xhigh_po_1p41 l=7.21
XR11 N2_0_5 N2_0_6 B sky130_fd_pr__res_xhigh_po_1p41 l=7.21
XR12 N1_0_2 R2B B sky130_fd_pr__res_xhigh_po_1p41 l=7.21
XR13 N2_0_6 R3B B sky130_fd_pr__res_xhigh_po_1p41 l=7.21
.ends dm_resarray_1s2x1s4x1s8_id_r1_d1
