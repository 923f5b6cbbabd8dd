# Differential pair

`dm::diffpair` in lib/diffpair.tcl draws a differential pair of unit transistors in one matched array inside its
guard ring. Input device A has gate INP and drain DP, input device B has gate INN and drain DN, and both have their
source on S. The two input devices are partners and share one centroid. An optional tail device stands in the same
array with gate TAIL, drain S and its source on the body net B. It is matched with neither input device, and its
units take sites in the rows so that every row keeps the unit pitch. An n pair is built of nfet_g5v0d10v5 units in
a p-tap ring; a p pair is built of pfet_g5v0d10v5 units in an n-tap ring, and its B is tied to VDD.

## Ports

| port | role |
|---|---|
| INP | gate of device A |
| INN | gate of device B |
| DP | drain of device A |
| DN | drain of device B |
| S | common source of A and B, and the tail's drain |
| B | body and guard-ring net, and the tail's source |
| TAIL | gate of the tail, only with -tail |

TAIL comes last, so a cell with a tail keeps the first six ports of one without.

## Arguments

| argument | meaning |
|---|---|
| -polarity n or p | nfet_g5v0d10v5 in a p-tap ring, or pfet_g5v0d10v5 in an n-tap ring |
| -ratio a:b | units of device A and of device B, parallel units only |
| -order cc or id | common-centroid or interdigitated |
| -dummies N | dummy units at each end of every row, N of 1 or more |
| -rows R | optional row count: 2 for cc, 1 for id by default |
| -tail N | optional tail device of N units in the same array |

The unit is W = 4 µm, L = 4 µm (doc/unit-study.md). The cell name holds every argument:
`dm_diffpair_<polarity>_<a>x<b>[_t<N>]_<order>_r<R>_d<N>`, for example dm_diffpair_n_8x8_t4_cc_r2_d1.

## Pattern

lib/pattern.tcl places the units and proves, in exact arithmetic, that A and B share their centroid before anything
is drawn. The tail is placed by the same rules as the input devices but is left out of that proof, as checks/layout.py
leaves it out of the partner group (doc/layout-checks.md). In cc order the array is point-symmetric and an odd device
takes the centre site; in id order every row is mirrored and holds the same units of each device.

The generator refuses, before anything is written, a pattern in which A and B cannot share a centroid:

| input | rule |
|---|---|
| -ratio 3:3 -order cc -rows 3 | at most one device may have an odd count, since a cc array has at most one centre site |
| -ratio 3:4 -order cc | a device of odd count needs the centre site, which an even row count lacks |
| -ratio 3:3 -order id | at most one device may have an odd count per row, since a mirrored row has one middle site |

A tail is refused where it cannot be placed beside input devices that are placeable on their own. The message names
-tail, its value, the input devices' pattern and the rule:

| input | rule |
|---|---|
| -ratio 4:4 -order cc -tail 3 | an odd tail needs the centre site, which 2 rows lack |
| -ratio 4:4 -order cc -rows 3 -tail 2 | the 10 units must fill 3 rows |
| -ratio 4:4 -order id -rows 2 -tail 3 | the 11 units must fill 2 rows, and each device must divide by the row count |

An unknown option, a missing or wrong -polarity, a ratio of other than two devices, a series device, and a tail of
0 units are refused the same way. tests/diffpair.test holds one test for each, and runs four of them through the
build to show that the last good build stays as it was.

## Cases

Twelve cells of tests/cases/cases.tcl, in rows from the bottom (A, B, T for the tail, D for a dummy):

| cell | rows | size (µm) |
|---|---|---|
| dm_diffpair_n_2x2_cc_r2_d1 | D A B D / D B A D | 27.60 × 19.78 |
| dm_diffpair_n_2x2_id_r1_d2 | D D A B B A D D | 45.08 × 11.50 |
| dm_diffpair_p_2x2_cc_r2_d2 | D D A B D D / D D B A D D | 36.80 × 18.86 |
| dm_diffpair_p_2x2_id_r1_d1 | D A B B A D | 34.04 × 10.58 |
| dm_diffpair_n_4x4_cc_r2_d2 | D D A B A B D D / D D B A B A D D | 47.84 × 19.78 |
| dm_diffpair_n_4x4_id_r1_d1 | D A B A B B A B A D | 55.20 × 11.50 |
| dm_diffpair_p_4x4_cc_r2_d1 | D A B A B D / D B A B A D | 36.80 × 18.86 |
| dm_diffpair_p_4x4_id_r1_d2 | D D A B A B B A B A D D | 64.40 × 10.58 |
| dm_diffpair_n_8x8_t4_cc_r2_d1 | D A B T A B A B T A B D / D B A T B A B A T B A D | 68.54 × 20.70 |
| dm_diffpair_n_8x8_id_r2_d2 | D D A B A B B A B A D D, twice | 68.08 × 19.78 |
| dm_diffpair_p_8x8_cc_r2_d2 | D D A B A B A B A B D D / D D B A B A B A B A D D | 67.16 × 18.86 |
| dm_diffpair_p_8x8_id_r1_d1 | D A B A B A B A B B A B A B A B A D | 94.76 × 10.58 |

Sizes are the LEF SIZE of the committed views. Every cell passes signoff's DRC, LVS, extraction, LEF and rebuilt
checks and the six layout invariants. The planted faults ring_gap, ring_untied, centroid_swap, dummy_drop, gate_turn,
pin_offgrid, ring_contacts_removed and unit_offpitch run on dm_diffpair_n_4x4_cc_r2_d2, one [[fault]] entry each in
signoff/primitives.toml, with the patches that the mirror and the cascode use.

## Measured figures

Cell dm_diffpair_n_2x2_cc_r2_d1, extracted by signoff. The bench draws 10 µA from S with an ideal current source,
holds both inputs at 1.5 V and both drains at 2.0 V, and ties B to 0 V. At 5 µA a side each unit carries 2.5 µA,
the current density of the unit study's 10 µA sink of 4 units, so the devices sit near Vov = 0.2 V.

| figure | bench | definition |
|---|---|---|
| gm | benches/diffpair_char.sp | d(I_DP − I_DN) / d(V_INP − V_INN), from operating points at ±10 mV |
| Vos | benches/diffpair_mc.sp | V_INP − V_INN at which DP and DN carry equal currents, by secant steps from ±5 mV; one Monte Carlo sample a run |

| corner | process, temperature | gm (µS) | V(S) (V) |
|---|---|---|---|
| tt | tt, 27 °C | 42.71 | 0.3566 |
| ss_cold | ss, −40 °C | 52.13 | 0.3024 |
| ff_hot | ff, 125 °C | 33.93 | 0.4300 |

σ(Vos) = 1.873 mV over 200 samples at tt (seeds 1 to 200, one ngspice thread a run); the mean is −0.080 mV.

Runs, at commit 2b43fd9:
- `taskset -c 2-7 signoff run signoff/primitives.toml`: SIGNOFF PASS (48 cells, 29 faults caught), 1.6 min wall
  on 6 cores. Rows diffpair_gm and diffpair_vos, stretch rows with no limit; logs in build/signoff/primitives/spec/.
- `tclsh sizing/diffpair_hand.tcl` (PDK_ROOT=/opt/pdk), after that run: the hand figures and the comparison below.

## Hand figures

sizing/diffpair_hand.tcl runs benches/diffpair_hand.sp, one operating point of the schematic view at tt with the
same bias, and reads from it the side current and the input units' Vgs and Vth. It reads the kit's mismatch
parameters as sizing/unit_study.tcl does, the gate area from the schematic view, and the simulated figures from
signoff's spec/values.csv. Each ratio simulated / hand must lie within its limit, or the script exits 1.

| figure | simulated | hand | simulated / hand | limit |
|---|---|---|---|---|
| gm | 42.71 µS | 2 Id / Vov = 2 × 5.000 µA / 0.2012 V = 49.70 µS | 0.859 | 0.75 to 1.25 |
| σ(Vos) | 1.873 mV | AVT / √(W·L a side) = 11.60 mV·µm / √32 µm² = 2.050 mV | 0.914 | 0.85 to 1.15 |

- Operating point (schematic, tt): Vgs = 1.1434 V, Vth = 0.9422 V at Vsb = 0.3566 V, Vov = 0.2012 V.
- AVT between two devices is √2 · sw_mm_vth0 · mismatch_factor · MC_MM_SWITCH · σ(AGAUSS) =
  √2 · 8.2 mV·µm · 1 · 1 · 1, with sw_mm_vth0_sky130_fd_pr__nfet_g5v0d10v5 from
  `$PDK_ROOT/sky130A/libs.tech/combined/continuous/models_global.spice`, mismatch_factor and MC_MM_SWITCH from
  section tt_mm of `combined/sky130.lib.spice`, and the delvto term checked in `combined/continuous/models_fet.spice`.
  The kit's only mismatch term of this device is on Vth, so σ(Vos) equals σ(ΔVth) of the two devices.
- gm limit. The square law holds in strong inversion. Near Vov = 0.2 V the units are in moderate inversion, where
  gm/Id falls below 2/Vov: here 8.54 against 9.94 1/V, as the unit study found 8.31 against 9.67 1/V for its unit
  at Vov = 0.207 V. The limit of ±25 % admits that model error with 0.11 to spare, and gm off by a factor of 2 either
  way fails. It holds near this current density only: a case with more units at the same current sits deeper in
  moderate inversion, and its square-law figure was not compared.
- σ limit. A σ of 200 samples carries a relative standard error of 1/√(2 · 199) = 5.0 %, so ±15 % is three
  standard errors, as in the unit study's Pelgrom check. The run's 0.914 lies 1.7 standard errors low. The same
  bench over seeds 1 to 1000, `signoff sim signoff/primitives.toml diffpair_mc --samples 1000` at commit 2b43fd9,
  gave 2.095 mV, 1.022 of the hand figure. A σ off by a factor of 2 fails.

tests/diffpair_hand.test holds each limit just inside and just past, a doubled σ with gm passing and a doubled gm
with σ passing, and a missing or garbled values.csv, view, kit file or deck output, each of which stops the script.
tests/diffpair_bench.test runs both benches on a behavioural stub with a known gm and offset, a dead stub (0.99 µA a
side, no figure) and one whose search cannot close (no vos_mv).

## Not measured

1. The p cells, the tail case and the id cases: no bench.
2. Vos at ss_cold and ff_hot, and drift with temperature.
3. Noise, bandwidth, common-mode range and common-mode rejection.
4. A tail driven by its own gate: the bench uses an ideal tail current source.
