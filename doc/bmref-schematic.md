# bmref at schematic level

The block schematic block/bmref.spice (doc/sizing.md) with its start-up (doc/startup-study.md) is held to rows 1 to
6 of the specification and to its stretch rows at every locked corner before any layout exists. The schematic is
built of the library's case cells, so only the wiring between cells and the cells' own wiring resistance are
missing from these figures.

## Benches

Each bench is a plain ngspice deck that instantiates bmref by name, feeds it from {vdd} and holds the four outputs
at their voltage sources. Every operating point starts from one nodeset on the labelled bias nets VBN, VCN, VBP,
VCP, VB and VIN. Every bench reads each output's current by magnitude and compares it with dead_ua, the 1 µA guard
of benches/guard.spice.

| deck | row | figure | how it is measured | a dead output prints |
|---|---|---|---|---|
| dc.sp | 1 | iout_ua | each output at 1.5 V | 0 µA |
| supply.sp | 2 | dii_pct | (max − min) / I(3.3 V) over VDD 3.0 V to 3.6 V, 13 steps of 50 mV | 100 % |
| rout.sp | 3 | rout_mohm | 0.1 V / (I(1.55 V) − I(1.45 V)), one output at a time, the others at 1.5 V | 0 MΩ |
| swing.sp | 4 | err_pct | max abs(I(Vout) − I(1.5 V)) / I(1.5 V) over Vout 1.5 V down to 0.7 V, 17 steps of 50 mV | 100 % |
| mc.sp | 5 | dii_pct | (I1 − I4) / mean(I1, I4) at 1.5 V, one sample a run, 400 samples at each of four corners | no figure |
| tempco.sp | stretch | tc_ppm | (max − min) / (I(27 °C) · 165 °C) over −40 °C to 125 °C in steps of 5 °C | no figure |
| psrr.sp | stretch | psrr_10k_db | 20·log10((1 / VDD) / (abs(iout) / Iout)), ac 1 V on VDD at 10 kHz | no figure |
| startup.sp | 6 | t90_us, isu_na | t90 after a ramp from 0 V over 10 µs and over 1 ms, and the VSSU current (benches/README.md, rule 8) | 1 200 µs |

Each VDD, Vout and temperature step is its own operating point from the nodeset, because a continuous sweep can
drop single points into the zero-current state (architecture review, supply probe). The supply bench therefore
alters its VDD source in a loop from 3.0 V, and {vdd} reaches only the nodeset. Every operating point is solved
with reltol 1e-7, abstol 1e-16 A and vntol 1e-12 V. At ngspice's defaults the solver's error is of the size of the
figures at the cold corners, and a 100 mV step of rout.sp moves an output of some 200 MΩ by only about 0.5 nA.

Each bench judges its solution before it prints. A labelled bias net (VBN, VCN, VBP, VCP, VB, VIN, NRS or ND2)
outside VSS − 0.3 V to VDD + 0.3 V is a false solution: NRS below ground needs a current out of Rs that no source
gives. The point is solved once more by source stepping, at reltol 1e-5, because at the benches' own tolerances
source stepping fails and ngspice falls back to a transient operating point that ends in the zero state. A point
whose false solution stays prints a `false_solution_stays:` note, and the bench prints its failure values for every
output (0 µA, 100 %, 0 MΩ, or no figure). The one false solution seen lies at 3.57 V, ss_hot_rlow, where the first
solve lands on 183.5 µA with VBP at −0.707 V, ND2 at −0.820 V and NRS at −1.360 V. Source stepping finds the
working state there, 22.27 µA (tests/bmref_bench.test, bmref-dc-false-schematic). The benches' own grids do not
include that point, and no run of the table below needed a second solve.

A Monte Carlo sample with a dead output prints no figure, so that signoff counts it as failed and a run of dead
samples cannot give a sigma of 0 %. The tempco and psrr rows have no limit, and a dead output prints no figure there
for the same reason.

## Results

Run: `signoff run signoff/bmref.toml` at commit d1c6701, schematic level, 4 min 48 s on 2 cores (spec 151 s,
faults 136 s). The table gives each corner's worst output. All four outputs read the same figures to the printed
digits, since the schematic carries no mismatch. t90 is the worse of the two ramps' outputs, the 1 ms ramp reaching
90 % before its end at every corner.

| corner | I at 3.3 V (µA) | supply (%) | rout (MΩ) | swing (%) | tempco (ppm/°C) | psrr (dB) | t90, 10 µs ramp (µs) | isu (nA) |
|---|---|---|---|---|---|---|---|---|
| tt | 9.806 | 0.038 | 191.2 | 0.083 | 5544 | 50.3 | 0.00 | 0.004 |
| tt_cold_rlow | 8.980 | 0.049 | 177.4 | 0.086 | 5792 | 48.3 | 5.16 | 0.003 |
| tt_cold_rhigh | 5.234 | 0.069 | 241.2 | 0.099 | 5310 | 45.8 | 5.22 | 0.003 |
| tt_hot_rlow | 21.817 | 0.238 | 118.2 | 0.246 | 5812 | 47.3 | 0.00 | 0.004 |
| tt_hot_rhigh | 11.880 | 0.038 | 190.3 | 0.101 | 5308 | 51.1 | 0.00 | 0.093 |
| ss_cold_rlow | 9.099 | 0.047 | 174.1 | 0.087 | 5837 | 47.5 | 9.87 | 0.003 |
| ss_cold_rhigh | 5.288 | 0.067 | 237.4 | 0.100 | 5359 | 45.7 | 9.95 | 0.003 |
| ss_hot_rlow | 22.250 | 0.290 | 114.0 | 0.273 | 5862 | 45.3 | 0.00 | 0.003 |
| ss_hot_rhigh | 12.084 | 0.039 | 185.6 | 0.104 | 5357 | 51.1 | 0.00 | 0.013 |
| ff_cold_rlow | 8.866 | 0.050 | 180.8 | 0.085 | 5747 | 48.6 | 2.68 | 0.003 |
| ff_cold_rhigh | 5.181 | 0.079 | 245.1 | 0.099 | 5261 | 45.9 | 2.74 | 0.003 |
| ff_hot_rlow | 21.398 | 0.192 | 122.4 | 0.223 | 5762 | 48.9 | 0.00 | 0.004 |
| ff_hot_rhigh | 11.683 | 0.038 | 194.9 | 0.098 | 5259 | 50.2 | 0.00 | 0.810 |
| sf_cold_rlow | 8.978 | 0.047 | 177.3 | 0.086 | 5743 | 47.5 | 11.28 | 0.003 |
| sf_cold_rhigh | 5.235 | 0.067 | 241.1 | 0.099 | 5264 | 45.6 | 11.34 | 0.003 |
| sf_hot_rlow | 21.664 | 0.204 | 118.8 | 0.237 | 5760 | 48.1 | 0.00 | 0.003 |
| sf_hot_rhigh | 11.809 | 0.036 | 190.6 | 0.100 | 5262 | 51.1 | 0.00 | 0.018 |
| fs_cold_rlow | 8.986 | 0.050 | 177.6 | 0.086 | 5840 | 48.6 | 2.40 | 0.003 |
| fs_cold_rhigh | 5.235 | 0.079 | 241.4 | 0.099 | 5352 | 45.9 | 2.46 | 0.003 |
| fs_hot_rlow | 21.976 | 0.279 | 117.5 | 0.256 | 5863 | 46.0 | 0.00 | 0.004 |
| fs_hot_rhigh | 11.954 | 0.040 | 189.9 | 0.101 | 5352 | 50.7 | 0.00 | 0.553 |

Against the run without the start-up (commit 1530be8), rows 1 to 5 keep their worst figures. The supply figure at
ff_cold_rhigh and fs_cold_rhigh rises from 0.071 % to 0.079 %, and psrr at 10 kHz falls by 0.4 dB to 2.2 dB, since
the VBP unit's n-well puts its drain junction between VBP and VSSU (doc/startup-study.md). The same run measured the
baseline row at every corner (doc/baseline.md).

| row | limit | aim before extraction | worst on the schematic | corner |
|---|---|---|---|---|
| 1 iout_tt | 9.5 to 10.5 µA | | 9.806 µA | tt |
| 2 supply | ≤ 3 % | | 0.290 % | ss_hot_rlow |
| 3 rout | ≥ 50 MΩ | ≥ 100 MΩ | 114.0 MΩ | ss_hot_rlow |
| 4 swing | ≤ 1 % | ≤ 0.5 % | 0.273 % | ss_hot_rlow |
| 5 mismatch | σ ≤ 1.5 % | σ ≤ 1.2 % | σ = 1.076 % over 200 samples | tt |
| 6a startup_time | ≤ 20 µs | | 11.34 µs after the 10 µs ramp | sf_cold_rhigh |
| 6b startup_current | ≤ 100 nA | | 0.81 nA | ff_hot_rhigh |

The output current spans 5.18 µA (ff_cold_rhigh) to 22.25 µA (ss_hot_rlow), 0.53 to 2.27 times its tt value. The
current of a beta multiplier goes as 1/(µ·Rs²), and the res_xhigh_po units lose resistance as they warm, so the
temperature coefficient is large and positive. The 200 Monte Carlo samples put IOUT1 between 8.78 µA and 10.79 µA
(σ 0.366 µA) and (I1 − I4) / mean between −2.53 % and +2.49 %.

Since the layout (doc/bmref-layout.md), the sinks and the PMOS mirror have four rows of units and Rs one row, with
the same units, and every simulation carries 1 TΩ from each node to ground. The benches were run again on the
schematic with `signoff sim signoff/bmref.toml BENCH --schematic` at commit 117efd8. Row 5 reads σ = 1.060 %, since
the renumbered units draw other mismatch values. Row 5 was then sampled at tt alone. It now runs at tt and at the
three corners of −40 °C, 3.0 V with res and cap high, where the schematic misses it (doc/bmref-layout.md). Against
the table above, rout falls by 0.1 MΩ to 0.4 MΩ at each corner (113.9 MΩ at ss_hot_rlow) through the shunts at the
output's nodes, supply and swing move by at most 0.001 %, t90 by at most 0.02 µs (11.33 µs at sf_cold_rhigh) and
tempco by at most 2 ppm/°C.

## Row 2

Row 2 holds at every corner with the block as sized, the first design tried, and needed no further attempt.

| attempt | topology | worst corner | row 2 |
|---|---|---|---|
| 1 | core M1 2 units and M2 8 units with Rs of 8/7 unit, M2 cascoded under a VCN diode of 1/5, PMOS wide-swing cascode mirror of 6 units a device (Vb 2/2), sinks of 6 units a device (Vb 2/2) | ss_hot_rlow | 0.290 % |

Both the core's M2 and the PMOS mirror are cascoded, so a change of VDD falls across the PMOS cascodes and reaches
the core's loop only through gm·ro² of each side ("Current mirrors and bias circuits: current replication, cascode
and start-up circuits", sections 5 and 6). M1 needs no cascode, because its drain is its own gate. The figure is
largest on the hot low-resistance corners, where the current is 2.2 times its tt value. The plan's supply probe, with a smaller PMOS mirror and one-unit sinks,
read 3.9 % for a plain core and 0.61 % with cascodes on both sides at the same corners. psrr at 10 kHz follows the
same corners, 45.3 dB at ss_hot_rlow and up to 51.1 dB.

## Faults on the schematic

Three patches of tests/faults are applied by signoff to a copy of the project, and each row named by its
[[fault]] entry is run on the patched schematic at every corner of that row.

| entry | patch | row | result |
|---|---|---|---|
| output_drain_open | output_drain_open.patch: the sink cell's OUT1 goes to a net of its own | supply | caught, 100 % at every corner |
| cascode_gate_short | cascode_gate_short.patch: output 1's six cascode units take their gates from IIN | swing | not caught |
| cascode_gate_short_iout | cascode_gate_short.patch | iout_tt | caught, 4.641 µA at tt |
| startup_drain_open | startup_drain_open.patch: both start-up units' drains go to a net of their own | startup_time | caught, 1 200 µs at every cold corner (doc/startup-study.md) |

An open output carries no current and its supply figure would read 0 %, so output_drain_open is caught only by the
dead-output guard of supply.sp. It proves the guard on the block.

The cascode gate short joins output 1's cascode and bottom units into one device of twice the length under the
diode gate VIN. Its current falls to 0.47 times the healthy output's, and its knee drops from the cascode's to one
Vdsat, so its own swing figure, normalised to its own current at 1.5 V, stays under 1 % (review finding R17).

| corner | swing of output 1 (%) | swing of healthy outputs (%) | IOUT1 at 1.5 V (µA) | healthy output (µA) |
|---|---|---|---|---|
| tt | 0.538 | 0.083 | 4.641 | 9.806 |
| ss_cold_rhigh | 0.580 | 0.100 | 2.556 | 5.287 |
| ss_hot_rlow | 0.606 | 0.273 | 10.452 | 22.269 |

Runs: `signoff sim signoff/bmref.toml swing --schematic` and `signoff sim signoff/bmref.toml dc --schematic
--corner C` on a copy of commit 12e4b09 with the patch applied. At tt the rout bench on the same copy reads
47.96 MΩ for output 1, and the swing error it predicts is 0.8 V / (47.96 MΩ × 4.641 µA) = 0.36 %. The bench's
0.538 % is larger because the output conductance grows as Vout falls toward 0.7 V. The swing entry is therefore
listed in signoff/pending as a miss with these figures, and the design is not changed to catch it. Row 1 catches
the short at tt.

## Checks of the benches' figures

sizing/bmref_hand.tcl runs supply.sp, rout.sp and psrr.sp with plain ngspice, each with the kit files of its
corner added below the title line, and compares IOUT1's figure with a hand calculation or a second simulation.
benches/bmref_hand.sp reads the inner BSIM4 figures of output 1's six bottom and six cascode units of XSINK, after
it has checked each unit's nets against its role. benches/supply_sweep.sp solves 61 operating points of VDD in
10 mV steps, each behind the false-solution guard.

| check | corner | bench | second figure | compared | limit |
|---|---|---|---|---|---|
| rout | tt | 191.208 MΩ | 191.499 MΩ from ro_c + ro_b + (gm_c + gmbs_c)·ro_c·ro_b | ratio 0.9985 | 0.90 to 1.10 |
| supply | ss_hot_rlow | 0.2897 % | 0.2896 % from the 61-point sweep | ratio 1.0000 | 0.90 to 1.10 |
| supply_cold | fs_cold_rhigh | 0.0789 % | 0.0789 % from the 61-point sweep | ratio 1.0000 | 0.90 to 1.10 |
| psrr | tt | 53.612 dB, psrr.sp run at 10 Hz | 53.614 dB from the DC slope between 3.25 V and 3.35 V | 0.0015 dB | within 0.5 dB |

In the hand figure of row 3 the six cascode units give gm_c = 99.887 µS, gmbs_c = 37.147 µS and ro_c = 9.663 MΩ,
and the six bottom units ro_b = 0.1372 MΩ. The sweep reads 22.2046 µA at 3.0 V and 22.2690 µA at 3.6 V. The DC
relative slope (ΔI/I)/(ΔV/V) is 0.002086. The psrr check runs psrr.sp with its analysis moved from 10 kHz to 10 Hz,
where the response is flat: the start-up's capacitance on VBP lowers the 10 kHz figure (50.28 dB, not checked), so
a comparison there would read the circuit and not the measurement. A factor of 2 in the ripple moves psrr by 6 dB
and breaks the limit.

Run: `tclsh sizing/bmref_hand.tcl` at commit d1c6701, about 10 s. At fs_cold_rhigh the bench read 0.109 % at
ngspice's default tolerances, a ratio of 1.53 to the sweep, and the check failed there. tests/bmref_hand.test holds
each comparison just past its limits and runs four patched copies of the benches
(tests/faults/bmref_rout_step_double.patch, bmref_rout_sign.patch, bmref_psrr_ripple_double.patch and
bmref_psrr_sign.patch), each of which fails its check.

One continuous dc sweep of VDD, the sweep's earlier form, settled at one point (3.57 V, ss_hot_rlow) at 183.5 µA
with VBP at −0.71 V before the start-up existed, and with it from 3.25 V to 3.28 V at about 150 µA, between points at
22.24 µA: the continuation carried the solver's false root along. The loop's return curve has no DC state there
(doc/startup-study.md), and the sweep is now solved point by point.

## Not run

- Any row on an extracted netlist: the block has no layout.
