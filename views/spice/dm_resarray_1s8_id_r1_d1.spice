* dm_resarray_1s8_id_r1_d1: resistor array, written by lib/views.tcl from the plan that lib/magic.tcl draws (make).
* pattern: -ratio 1/8 -order id -dummies 1
.subckt dm_resarray_1s8_id_r1_d1 R1A R1B B
XR0 R1A N0_0_0 B sky130_fd_pr__res_xhigh_po_1p41 l=7.21
XR1 N0_0_0 N0_0_1 B sky130_fd_pr__res_xhigh_po_1p41 l=7.21
XR2 N0_0_1 N0_0_2 B sky130_fd_pr__res_xhigh_po_1p41 l=7.21
XR3 N0_0_2 N0_0_3 B sky130_fd_pr__res_xhigh_po_1p41 l=7.21
XR4 N0_0_3 N0_0_4 B sky130_fd_pr__res_xhigh_po_1p41 l=7.21
XR5 N0_0_4 N0_0_5 B sky130_fd_pr__res_xhigh_po_1p41 l=7.21
XR6 N0_0_5 N0_0_6 B sky130_fd_pr__res_xhigh_po_1p41 l=7.21
XR7 N0_0_6 R1B B sky130_fd_pr__res_xhigh_po_1p41 l=7.21
.ends dm_resarray_1s8_id_r1_d1
