* bmref: self-biased beta-multiplier current reference, four wide-swing cascode sinks; sizing in block/sizing.tcl.
* Library case cells only, each as drawn in its guard ring; their subcircuits are views/spice/CELL.spice, which
* signoff/bmref.toml lists beside this file. VSSU is the start-up's only return (doc/startup-study.md).
.subckt bmref VDD VSS IOUT1 IOUT2 IOUT3 IOUT4 VSSU
* core pair: M1 2 units (diode, VBN), M2 8 units with Rs in its source
XCORE VBN ND2 VSS NRS VSS dm_mirror_n_2x8_cc_r2_d1_ss
* Rs: the three resistors of 2, 4 and 8 series units in parallel, 8/7 of a unit
XRS NRS VSS NRS VSS NRS VSS VSS dm_resarray_1s2x1s4x1s8_id_r1_d1
* M2's cascode (8 units) under its gate diode VCN of 5 series units
XNCAS VCN VBP VSS ND2 VSS dm_mirror_n_1s5x8_id_r1_d1_ss
* PMOS cascode mirror: reference from M2's branch (VBP), outputs to M1, VCN, the sinks' IIN and IB; Vb diode VCP
XPCAS VBP VCP VBN VCN VIN VB VDD VDD dm_cascode_p_6x6x6x6x6_vb2s2_cc_r4_d1
* sinks: four outputs of 6 units, a fifth that feeds the PMOS Vb diode; Vb diode VB
XSINK VIN VB IOUT1 IOUT2 IOUT3 IOUT4 VCP VSS VSS dm_cascode_n_6x6x6x6x6x6_vb2s2_cc_r4_d2
* start-up: one pfet unit from VBP and one from VCP to VSSU, each with its n-well on its source. Each conducts while
* its gate net (VCN, VB) lies a threshold under its source, as in the zero-current state, and is off once the
* core runs, where VBP - VCN is at most 0.30 V and VCP - VB at most 0.51 V.
XSUA VBP VCN VSSU dm_ring_p_plain_pfet_netS
XSUB VCP VB VSSU dm_ring_p_plain_pfet_netS
.ends bmref
