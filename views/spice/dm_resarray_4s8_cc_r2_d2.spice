* dm_resarray_4s8_cc_r2_d2: resistor array, written by lib/views.tcl from the plan that lib/magic.tcl draws (make).
* pattern: -ratio 4/8 -order cc -dummies 2
.subckt dm_resarray_4s8_cc_r2_d2 R1A R1B B
XR0 R1A N0_0_0 B sky130_fd_pr__res_xhigh_po_1p41 l=7.21
XR1 N0_0_0 N0_0_1 B sky130_fd_pr__res_xhigh_po_1p41 l=7.21
XR2 N0_0_1 N0_0_2 B sky130_fd_pr__res_xhigh_po_1p41 l=7.21
XR3 N0_0_2 N0_0_3 B sky130_fd_pr__res_xhigh_po_1p41 l=7.21
XR4 N0_0_3 N0_0_4 B sky130_fd_pr__res_xhigh_po_1p41 l=7.21
XR5 N0_0_4 N0_0_5 B sky130_fd_pr__res_xhigh_po_1p41 l=7.21
XR6 N0_0_5 N0_0_6 B sky130_fd_pr__res_xhigh_po_1p41 l=7.21
XR7 N0_0_6 R1B B sky130_fd_pr__res_xhigh_po_1p41 l=7.21
XR8 R1A N0_1_0 B sky130_fd_pr__res_xhigh_po_1p41 l=7.21
XR9 N0_1_0 N0_1_1 B sky130_fd_pr__res_xhigh_po_1p41 l=7.21
XR10 N0_1_1 N0_1_2 B sky130_fd_pr__res_xhigh_po_1p41 l=7.21
XR11 N0_1_2 N0_1_3 B sky130_fd_pr__res_xhigh_po_1p41 l=7.21
XR12 N0_1_3 N0_1_4 B sky130_fd_pr__res_xhigh_po_1p41 l=7.21
XR13 N0_1_4 N0_1_5 B sky130_fd_pr__res_xhigh_po_1p41 l=7.21
XR14 N0_1_5 N0_1_6 B sky130_fd_pr__res_xhigh_po_1p41 l=7.21
XR15 N0_1_6 R1B B sky130_fd_pr__res_xhigh_po_1p41 l=7.21
XR16 R1A N0_2_0 B sky130_fd_pr__res_xhigh_po_1p41 l=7.21
XR17 N0_2_0 N0_2_1 B sky130_fd_pr__res_xhigh_po_1p41 l=7.21
XR18 N0_2_1 N0_2_2 B sky130_fd_pr__res_xhigh_po_1p41 l=7.21
XR19 N0_2_2 N0_2_3 B sky130_fd_pr__res_xhigh_po_1p41 l=7.21
XR20 N0_2_3 N0_2_4 B sky130_fd_pr__res_xhigh_po_1p41 l=7.21
XR21 N0_2_4 N0_2_5 B sky130_fd_pr__res_xhigh_po_1p41 l=7.21
XR22 N0_2_5 N0_2_6 B sky130_fd_pr__res_xhigh_po_1p41 l=7.21
XR23 N0_2_6 R1B B sky130_fd_pr__res_xhigh_po_1p41 l=7.21
XR24 R1A N0_3_0 B sky130_fd_pr__res_xhigh_po_1p41 l=7.21
XR25 N0_3_0 N0_3_1 B sky130_fd_pr__res_xhigh_po_1p41 l=7.21
XR26 N0_3_1 N0_3_2 B sky130_fd_pr__res_xhigh_po_1p41 l=7.21
XR27 N0_3_2 N0_3_3 B sky130_fd_pr__res_xhigh_po_1p41 l=7.21
XR28 N0_3_3 N0_3_4 B sky130_fd_pr__res_xhigh_po_1p41 l=7.21
XR29 N0_3_4 N0_3_5 B sky130_fd_pr__res_xhigh_po_1p41 l=7.21
XR30 N0_3_5 N0_3_6 B sky130_fd_pr__res_xhigh_po_1p41 l=7.21
XR31 N0_3_6 R1B B sky130_fd_pr__res_xhigh_po_1p41 l=7.21
.ends dm_resarray_4s8_cc_r2_d2
