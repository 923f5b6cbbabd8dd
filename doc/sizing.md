# bmref sizing

bmref is a beta-multiplier: the diode device M1 and the device M2 of K times its width carry equal currents set by
the PMOS mirror on top, and Rs in M2's source takes the difference of their gate-source voltages, I·Rs = Vgs1 − Vgs2.
Cascodes hold M2's drain and the PMOS drains still against the supply, and four wide-swing cascode sinks copy the
core current to IOUT1 to IOUT4. Every device is built of the frozen unit, nfet_g5v0d10v5 or pfet_g5v0d10v5 of
W = L = 4 µm, and Rs of res_xhigh_po units (doc/resarray.md). The start-up circuit is not part of the block yet.

## The documents' example

"Current mirrors and bias circuits: current replication, cascode and start-up circuits", section 6, sizes the core
for I = 10 µA with Vov1 = 0.30 V and Vov2 = 0.15 V: Rs = (Vov1 − Vov2) / I = 15 kΩ and K = (Vov1 / Vov2)² = 4.
sizing/example.tcl recomputes these two numbers. bmref keeps K = 4 and Vov1 near 0.30 V. Its Rs is smaller
than 15 kΩ, because Vgs1 − Vgs2 of these devices is not Vov1 − Vov2 of the square law: M2 works in moderate
inversion and its source sits above the body, which raises its Vth by 50 mV (table below).

## Schematic

block/bmref.spice is built only of library case cells, each drawn in its own guard ring, instantiated by name.

| instance | cell | role |
|---|---|---|
| XCORE | dm_mirror_n_2x8_cc_r2_d1_ss | M1 (2 units, diode, VBN) and M2 (8 units), each with its own source |
| XRS | dm_resarray_1s2x1s4x1s8_id_r1_d1 | Rs: its resistors of 2, 4 and 8 series units in parallel, 8/7 of a unit |
| XNCAS | dm_mirror_n_1s5x8_id_r1_d1_ss | M2's cascode (8 units) under its gate diode VCN of 5 series units |
| XPCAS | dm_cascode_p_6x6x6x6x6_vb2s2_cc_r4_d1 | PMOS wide-swing cascode mirror of 6 units a device, Vb diode 2/2 (VCP) |
| XSINK | dm_cascode_n_6x6x6x6x6x6_vb2s2_cc_r4_d2 | sinks of 6 units a device, Vb diode 2/2 (VB), a fifth output feeding VCP |

The PMOS mirror's reference (VBP) takes M2's branch. Its outputs feed M1, the VCN diode, the sinks' reference (VIN)
and the sinks' Vb diode (VB); the sinks' fifth output draws the current of the PMOS Vb diode. Every branch carries
the core current.

| port | role |
|---|---|
| VDD, VSS | supply and ground; every static current returns through VSS |
| IOUT1 to IOUT4 | sink outputs, 10 µA each |
| VSSU | the start-up branch's return; it connects to nothing inside until the start-up circuit exists |

Labelled bias nets for the benches' nodeset: VBN, VBP, VCN, VCP, VB and VIN.
The subcircuits reach signoff through the [[cell]] schematic list of signoff/bmref.toml, block/bmref.spice followed
by the committed view of each cell.
The three cells XNCAS, XPCAS and XSINK are the block's own cases in tests/cases/cases.tcl (57 cases in all).

## How size.tcl picks

`tclsh sizing/size.tcl` runs ngspice operating points at tt, 27 °C, one thread a run, each in its own folder under
build/run/size/. It reads every figure from the kit subcircuit's inner BSIM4 device, through the parser of
sizing/figures.tcl, and fails on any line it cannot account for.

1. Unit sweep (benches/unit_op.sp, n = 1 to 8 units at 10 µA). M1 takes the count whose Vov is nearest the
   documents' Vov1 = 0.30 V: 2 units, Vov 0.3055 V. M2 takes K = 4 times that, 8 units.
2. Rs. Newton steps on M2's source voltage until M2 carries M1's current, with the body effect, give
   Rs = 12.149 kΩ. One res_xhigh_po unit reads 10.698 kΩ in the kit model, so Rs is 1.136 units. Of the library's
   resistor arrays, each resistor alone and all in parallel or in series, the nearest is the three resistors of
   dm_resarray_1s2x1s4x1s8_id_r1_d1 in parallel, 8/7 units.
3. Sinks. For each count from 2 to 8 units, the Vb diode string (p/s of 14 candidates, from 1/5 to 3/2) with the
   least bottom-device margin of at least 50 mV is taken at 10 µA, and the sink's knee (Vx plus the cascode's Vdsat)
   is read with that string at 30 µA, since the output current spans about three times its tt value over the
   corners (architecture section 8). The sinks take the fewest units whose knee at 30 µA is at or under row 4's
   0.7 V and whose σ estimate meets row 5 with three standard errors of a 200-sample σ to spare,
   (gm/Id)·AVT/√(n·W·L) × 1.032 × 1.15 ≤ 1.5 %, with AVT = 11.60 mV·µm from the kit and 1.032 the unit study's
   simulated over estimated σ (doc/unit-study.md). The knee needs 6 units: 4 units give 0.7534 V, 5 units 0.7328 V,
   6 units 0.6426 V with the string 2/2. The 1 % point of the swing row lies about 60 mV under the knee
   (doc/cascode.md). The σ estimate is taken at tt, 27 °C and 10 µA only. Row 5 binds at every corner, and at
   −40 °C, 3.0 V with high-resistance Rs, where the sinks carry about 5 µA, the block misses it
   (doc/bmref-layout.md).
4. PMOS mirror. It takes the sinks' count, 6 units a device, so that each branch runs at the same current density
   on both sides. Its Vb string is picked as for the sinks, at VDD = 3.0 V and with the output at VCN, the highest
   voltage a PMOS output drives: 2/2.
5. Core cascode. M2 and its cascode share the headroom between M2's source and the PMOS reference at VDD = 3.0 V,
   so the VCN string is the one whose smaller margin of the two is largest: 1/5.

The predicted current is the core's own solution with the chosen Rs string of kit resistor units, M1 and M2 as
above and an ideal 1:1 mirror: secant steps on the current until M2 carries what M1 is fed.

## Figures

Run: `tclsh sizing/size.tcl` (from the repository root, PDK_ROOT=/opt/pdk, under `taskset -c 2-7`), at commit
72e264f, ngspice-45, 8 cores, about 80 s wall. It wrote block/sizing.tcl, which `make sizing` now writes to
build/block/sizing.tcl and `make views` copies to the committed block/sizing.tcl. signoff/bmref.toml compares the
two.

| choice | value |
|---|---|
| M1, M2 | 2 and 8 units (K = 4) |
| Rs | 12.149 kΩ needed; 8/7 of a 10.698 kΩ unit (12.226 kΩ) |
| sinks | 6 units a device, Vb 2/2, knee at 30 µA 0.6426 V, σ estimate 1.211 % |
| PMOS mirror | 6 units a device, Vb 2/2 |
| core cascode | 8 units under a VCN diode of 1/5 |
| predicted current | 9.8798 µA |

The dc bench on the schematic at tt, 27 °C, VDD = 3.3 V, every output at 1.5 V, from the nodeset:

| output | IOUT1 | IOUT2 | IOUT3 | IOUT4 |
|---|---|---|---|---|
| iout (µA) | 9.80575 | 9.80575 | 9.80575 | 9.80575 |

Runs: the same size.tcl run (run block, benches/dc.sp with the roles' reads added), and
`signoff run signoff/bmref.toml` at commit 72e264f, item iout_tt/schematic pass at 9.80575 µA. The prediction lies
0.75 % above the bench; size.tcl fails outside 10 %.

Operating point of one unit of each role at tt (run block of the same size.tcl run). Id is per unit. For a PMOS
role the voltages are magnitudes. Margin is Vds − Vdsat.

| role | Vgs (V) | Vth (V) | Vds (V) | Vdsat (V) | gm/Id (1/V) | Id (µA) | margin (mV) | region |
|---|---|---|---|---|---|---|---|---|
| M1 | 1.1052 | 0.8024 | 1.1051 | 0.2576 | 6.011 | 4.901 | 847.6 | saturation (diode) |
| M2 | 0.9855 | 0.8525 | 0.5718 | 0.1416 | 11.267 | 1.225 | 430.1 | saturation |
| M2 cascode | 1.1810 | 1.0534 | 1.3075 | 0.1478 | 11.797 | 1.225 | 1159.8 | saturation |
| VCN diode, unit at VCN | 1.4068 | 0.9802 | 1.4066 | 0.3709 | 4.349 | 9.800 | 1035.7 | saturation (diode) |
| PMOS reference bottom | 1.3007 | 0.9932 | 0.3788 | 0.2720 | 6.278 | 1.634 | 106.8 | saturation |
| PMOS reference cascode | 1.4146 | 1.1144 | 0.9217 | 0.2801 | 6.305 | 1.634 | 641.6 | saturation |
| PMOS output 1 bottom (to VBN) | 1.3007 | 0.9932 | 0.3808 | 0.2720 | 6.280 | 1.634 | 108.8 | saturation |
| PMOS output 1 cascode | 1.4126 | 1.1150 | 1.8135 | 0.2779 | 6.348 | 1.635 | 1535.6 | saturation |
| PMOS output 2 bottom (to VCN) | 1.3007 | 0.9932 | 0.3791 | 0.2720 | 6.278 | 1.634 | 107.1 | saturation |
| PMOS output 2 cascode | 1.4143 | 1.1145 | 1.0479 | 0.2797 | 6.314 | 1.635 | 768.2 | saturation |
| PMOS output 3 cascode (to VIN) | 1.4123 | 1.1151 | 1.9484 | 0.2776 | 6.353 | 1.635 | 1670.8 | saturation |
| PMOS output 4 cascode (to VB) | 1.4129 | 1.1149 | 1.6574 | 0.2782 | 6.342 | 1.635 | 1379.1 | saturation |
| PMOS Vb diode, unit at VCP | 1.5958 | 1.0590 | 1.5955 | 0.4670 | 3.453 | 4.903 | 1128.5 | saturation (diode) |
| sink reference bottom | 0.9701 | 0.8024 | 0.2138 | 0.1622 | 9.302 | 1.634 | 51.6 | saturation |
| sink reference cascode | 1.0479 | 0.8895 | 0.7562 | 0.1614 | 10.154 | 1.634 | 594.8 | saturation |
| sink output 1 bottom | 0.9701 | 0.8024 | 0.2143 | 0.1622 | 9.306 | 1.634 | 52.2 | saturation |
| sink output 1 cascode | 1.0474 | 0.8897 | 1.2856 | 0.1609 | 10.187 | 1.634 | 1124.7 | saturation |
| sink output 5 cascode (to VCP) | 1.0474 | 0.8897 | 1.2919 | 0.1609 | 10.187 | 1.634 | 1131.0 | saturation |
| sink Vb diode, unit at VB | 1.1493 | 0.8495 | 1.1493 | 0.2607 | 6.066 | 4.901 | 888.6 | saturation (diode) |

Every device that must be saturated at 1.5 V output keeps at least 50 mV; the sinks' bottom devices are the
closest, at 51.6 and 52.2 mV, since their Vb string is picked for the lowest knee. The lower units of each Vb
string are not held to the margin: they sit in triode by design (doc/cascode.md).

## Checks of size.tcl

size.tcl exits 1 when a Vds − Vdsat margin of a saturated role is under 50 mV, when a dc figure lies more than 10 %
from the prediction, when no sink count meets the σ allowance and the knee, when no Vb string holds the margin, when
the core loop leaves more than 1 ‰ of the current, and on any ngspice exit code, stderr line or unparsed stdout
line. tests/size.test holds a case just past each limit, the picks with unequal values in both orders, and a missing,
a garbled, a short and a dead run.

tests/size_figures.test holds the figures of the sinks and M1. It runs the diode pick and the sink pick on known
candidates listed in both orders, and checks that size.tcl's own runs give the committed M1 count and the sinks'
string, σ estimate and knee. The sink pick sorts its candidates by unit count, so the fewest that keep both limits
win in either order. The test compares the σ estimate with the kit's Pelgrom figure and with 100 Monte Carlo
samples of benches/mc.sp on the schematic at tt, seeds 1 to 100, which give σ = 1.035 %. It compares the knee,
scaled to 10 µA by the square law, with the output voltage at which benches/swing.sp, its sweep stretched further
down, reads 1 % at tt, 0.354 V against a scaled knee of 0.371 V. Four planted bugs, tests/faults/size_*.patch,
each fail the test on a copy of the project.

## Not done

- The baseline comparison (benches/baseline.sp) belongs to its own page and is not repeated here.
- Rows 2 to 5 at schematic level and over the corners are in doc/bmref-schematic.md. Row 6 and an extraction of
  the new cells' resistance of wiring were not run. The resistor array's wiring adds about 1.4 % to Rs (doc/resarray.md), which lowers the current by about
  2.7 %, to about 9.54 µA, near row 1's lower limit of 9.5 µA. That estimate is not a run.
- The three block cells measure 1 036.8, 4 956.3 and 6 725.7 µm² (`signoff run signoff/primitives.toml`,
  commit 15783e0); the sinks' cell alone is over the 6 000 µm² that architecture section 11 allots to the output
  mirrors with Vb.
