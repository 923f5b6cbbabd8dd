# Datasheet: wide-swing cascode mirror dm_cascode_n_2x8_vb1s4_cc_r2_d2

The first datasheet lines of the library.
One case, one bias, three corners, on the extracted netlist.
Hand figures at tt from a schematic-level operating point, with their ratio to the simulated figures.

## The primitive

`dm::cascode` in lib/cascode.tcl draws the wide-swing cascode mirror of the reference documents ("Current mirrors
and bias circuits: current replication, cascode and start-up circuits", section 4, and the lecture slides "Current
mirrors and reference sources", part 1, the low-voltage cascode mirror). Every device is built from the same unit
in one matched array with its gates one way. The gate of every bottom device is IIN, the drain of the reference
cascode, which holds the bottom devices at Vds = Vb − Vgs of the cascode.

| port | role |
|---|---|
| IIN | reference input, the drain of the reference cascode and the gate of every bottom device |
| IB | bias current input, the drain and gate of the Vb diode and the gate of every cascode |
| OUT1 to OUTk | output drains |
| S | sources of the bottom devices and of the Vb diode |
| B | body and guard-ring net |

| device | drain | gate | source |
|---|---|---|---|
| bottom device of branch i | Xi | IIN | S |
| cascode of branch i | IIN for the reference, OUTi for an output | IB | Xi |
| Vb diode | IB | IB | S |

| argument | meaning |
|---|---|
| -polarity n or p | nfet_g5v0d10v5 in a p-tap ring, or pfet_g5v0d10v5 in an n-tap ring |
| -ratio | units of each branch, bottom and cascode alike, reference first |
| -vb p/s | the Vb diode as p parallel strings of s series units, s of 2 or more, so 1/4 is the unit's W/L over 4 |
| -order, -dummies, -rows | as for the ratioed mirror (doc/mirror.md) |

The array holds each branch twice, its bottom device and its cascode, and the Vb diode, and the row rules are
judged on all of these units together. A set is refused only where that array cannot be placed.

| order | rule | refused, for example |
|---|---|---|
| cc | at least 2 rows | -rows 1 |
| cc | every branch has an even unit count, since its bottom and its cascode would both be odd and the array has one centre site | -ratio 1:2 |
| cc | a Vb diode of odd unit count takes the centre site, so the row count is odd | -vb 1/5 -rows 2 |
| cc and id | the unit total, twice the branches plus the Vb diode, divides by the row count | -ratio 2:8 -vb 1/4 -rows 5 (24 units) |
| id | every branch divides by the row count | -ratio 2:8 -rows 4 |
| id | every branch has an even unit count a row, for the same reason as in cc | -ratio 2:2 -rows 2 |

So -ratio 2:8 -vb 1/4 -order cc -rows 4 places 24 units in 4 rows, although the branches alone, 10 units, would
not fill them. Each refusal names the option and the value given, the branch by its role (the reference branch,
output 1, and so on) or the Vb diode, and the rule. tests/cascode_rows.test places and proves three such sets and
holds each rule just past its limit on both sides. Over a grid of 2 160 sets it holds that 394 are placed and the
other 1 766 refused by these rules, none by the array engine.

The three sets are not cases, so that the case list keeps room under its 60 cells. They were drawn once in a copy
of the project at commit 808cbbb with the three added to tests/cases/cases.tcl and to the cell list of
signoff/primitives.toml. `make check-layout` passed the six layout checks on each, and
`signoff run signoff/primitives.toml --only drc,lvs,pex` passed DRC, LVS and extraction on all 60 cells.

| set | cell | area (µm²) |
|---|---|---|
| -polarity n -ratio 2:8 -vb 1/4 -order cc -rows 4 -dummies 1 | dm_cascode_n_2x8_vb1s4_cc_r4_d1 | 2171.0 |
| -polarity n -ratio 2:2 -vb 1/4 -order cc -rows 3 -dummies 1 | dm_cascode_n_2x2_vb1s4_cc_r3_d1 | 1328.4 |
| -polarity p -ratio 4:4:4:4:4 -vb 1/5 -order cc -rows 3 -dummies 2 | dm_cascode_p_4x4x4x4x4_vb1s5_cc_r3_d2 | 4555.3 |

## The case

- Cell: dm_cascode_n_2x8_vb1s4_cc_r2_d2 (tests/cases/cases.tcl: `cascode -polarity n -ratio 2:8 -vb 1/4 -order cc -dummies 2`).
- Generator: lib/cascode.tcl.
- Device: sky130_fd_pr__nfet_g5v0d10v5, one unit W = 4 µm, L = 4 µm.
- Reference branch: 2 bottom units (drain X0, gate IIN) under 2 cascode units (drain IIN, gate IB).
- Output branch OUT1: 8 bottom units (drain X1, gate IIN) under 8 cascode units (drain OUT1, gate IB).
- Vb diode: one string of 4 series units, drain = gate = IB, source S: (W/L)/4 of one unit.
- Units: 24 active units and 8 dummies (gate, drain, source and body on B) in the extracted netlist.
- Ports: IIN IB OUT1 S B. X0 and X1 are inner nets.

## Bias

1. IIN = 2.5 µA, from the bench's current source.
2. IB = 1.25 µA, the current of one unit, from the bench's current source into the Vb diode of (W/L)/4.
   This is the documents' optimal Vb = Vth + 2·Vov.
3. OUT1 is held by a voltage source; S and B are at 0 V.
4. The output current is 8/2 × 2.5 µA = 10 µA.
5. The cell has no supply pin: the corners' supply voltages (3.0 V, 3.3 V, 3.6 V) do not enter the bench.

## Figures at the corners

Bench: benches/cascode_char.sp. Rows: cascode_iout, cascode_rout, cascode_vmin in signoff/primitives.toml (stretch rows, no limit).
Definitions:
- iout: the OUT1 current at Vout = 1.5 V.
- rout: 0.1 V over the OUT1 current change from Vout = 1.45 V to 1.55 V.
- vmin: the lowest Vout of a dc sweep from 1.5 V down in 5 mV steps at which every point from 1.5 V down to it is within 1 % of the current at 1.5 V, the sweep's first point. Resolution 5 mV.
- vb: the IB port voltage. vin: the IIN port voltage.
- vx: the inner net X1 (output bottom drain = output cascode source), probed as v(xdut.x1).
  The extracted netlist keeps the schematic's net name x1, so the probe reaches it.

Two cases print no figure, so that their rows fail as unmeasured:
- OUT1 carries under 5 µA at 1.5 V: the bench prints `cascode_dead: ...` and no rout_mohm or vmin_v.
- OUT1 holds 1 % down to 0 V, the end of the sweep: the bench prints `vmin_unresolved: ...` and no vmin_v,
  since the output's limit lies below the sweep.

tests/cascode_bench.test runs benches/cascode_char.sp and benches/cascode_char_vb5.sp on a behavioural stub of the
cell with a known OUT1 current: 0.99 % down at 0 V (unresolved), 0.99 % at 5 mV and 1.01 % at 0 V (vmin 5 mV),
1.01 % at 1.495 V (vmin 1.5 V), 0.99 % at 1.495 V and 1.98 % at 1.49 V (vmin 1.495 V), 4.99 µA (dead) and 5.01 µA.

| corner | process, temperature | iout (µA) | rout (MΩ) | vmin (V) | vb (V) | vx (V) | vin (V) |
|---|---|---|---|---|---|---|---|
| tt | tt, 27 °C | 10.0097 | 73.31 | 0.345 | 1.1371 | 0.1421 | 0.9523 |
| ss_cold | ss, −40 °C | 10.0081 | 72.18 | 0.305 | 1.1908 | 0.1183 | 1.0387 |
| ff_hot | ff, 125 °C | 10.0132 | 80.86 | 0.400 | 1.0644 | 0.1756 | 0.8331 |

Run: `signoff sim signoff/primitives.toml cascode_char`, 2026-12-25 10:07 UTC, 8 cores, 23 GiB, 2.8 s wall.
signoff 1.6c, ngspice-45, one ngspice thread per run, extracted netlist (Magic, through signoff).
Decks and logs: build/signoff/primitives.sim.cascode_char/spec/cascode_char/CORNER/.
The same nine row values came from `signoff run signoff/primitives.toml --only spec`, 2026-12-25, 8 cores, 11 s wall
(verdict PARTIAL: only the spec group ran; spec 2 of 2 items passed).
The bench of commit 27b2ec1, with the reference current taken from the sweep's first point and the two unmeasured
cases above, gave the same nine values: `signoff sim signoff/primitives.toml cascode_char`, 2026-12-25, 8 cores, 2.9 s wall.

## Hand figures at tt

Deck: benches/cascode_hand.sp.
It reads one operating point of the schematic subcircuit (build/views/spice/dm_cascode_n_2x8_vb1s4_cc_r2_d2.spice)
at tt, 27 °C, with the bias above and Vout = 1.5 V.
It reads each figure from the kit subcircuit's inner BSIM4 device, unit by unit.

The deck names one unit per role, once, with the role's nets:

| role | unit | drain, gate, source |
|---|---|---|
| bot, output bottom device | XU0 | X1, IIN, S |
| casc, output cascode | XU1 | OUT1, IB, X1 |
| refbot, reference bottom device | XU5 | X0, IIN, S |
| refcasc, reference cascode | XU6 | IIN, IB, X0 |
| vbs, Vb string unit at S | XU21 | N4_0_2, IB, S |
| vbd, Vb string unit at IB | XU2 | IB, IB, N4_0_0 |

The unit numbers follow the placement order of lib/views.tcl, so a new pattern renumbers them.
Before it reads a unit, the deck checks that the unit's own Vds and Vgs equal the voltages of its role's nets within
0.1 mV. A unit that is missing, or that sits on other nets, stops the run with `role_error: ...` and exit code 1.
The unit's own Vds falls short of its nets' by the drop on its series resistance, 41 µV for the output cascode,
while X0 and X1, the closest nets two roles could confuse, lie 0.40 mV apart.
tests/cascode_bench.test runs the deck on the committed view, on a view without XU0 and on a view where XU0 and XU5
swap numbers.

Run: `mkdir -p build/run/cascode-hand && cd build/run/cascode-hand && printf 'set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n' > .spiceinit && ngspice -b ../../../benches/cascode_hand.sp > stdout.log 2> stderr.log`,
2026-12-25 10:15 UTC, 8 cores, 5.2 s wall, one thread, exit code 0, stderr empty.
The deck of commit 27b2ec1 (role check, S and B on a 0 V source) prints the same 76 figures; the largest relative
difference is 4e-6, from the number of digits printed.

The schematic against the extracted cell at tt (same run):
- iout: 10.0097 µA schematic, 10.0097 µA extracted.
- rout: 73.30 MΩ schematic, 73.31 MΩ extracted.

### Operating point, per unit

| figure | output bottom unit (XU0) | output cascode unit (XU1) |
|---|---|---|
| Id | 1.2512 µA | 1.2512 µA |
| Vgs | 0.9523 V | 0.9949 V |
| Vds | 0.1421 V | 1.3578 V |
| Vsb | 0.0000 V | 0.1422 V |
| Vth | 0.8024 V | 0.8615 V |
| Vov = Vgs − Vth | 0.1499 V | 0.1334 V |
| Vdsat | 0.1501 V | 0.1425 V |
| gm | 11.756 µS | 14.090 µS |
| gmbs | 4.987 µS | 5.476 µS |
| gds | 2991.6 nS | 12.609 nS |
| ro = 1/gds | 0.3343 MΩ | 79.31 MΩ |

### Rout, hand

The output branch is 8 units in parallel: gm = 8·gm_unit, ro = ro_unit/8.

    gm_c      = 8 × 14.090 µS          = 112.72 µS
    ro_c      = 79.31 MΩ / 8           = 9.913 MΩ
    ro_b      = 0.3343 MΩ / 8          = 41.78 kΩ
    gm_c·ro_c = 112.72 µS × 9.913 MΩ   = 1117.4
    Rout,hand = gm_c·ro_c·ro_b = 1117.4 × 41.78 kΩ = 46.69 MΩ

Simulated (extracted, tt): 73.31 MΩ.
Ratio Rout,hand / Rout,sim = 46.69 / 73.31 = 0.637.

The same branch with the cascode's body transconductance and both ro terms:

    gmb_c     = 8 × 5.476 µS = 43.81 µS
    Rout,full = ro_c + ro_b + (gm_c + gmb_c)·ro_c·ro_b
              = 9.913 MΩ + 0.042 MΩ + 156.53 µS × 9.913 MΩ × 41.78 kΩ
              = 9.913 MΩ + 0.042 MΩ + 64.84 MΩ = 74.79 MΩ

Ratio Rout,full / Rout,sim = 74.79 / 73.31 = 1.020.
The missing factor of gm_c·ro_c·ro_b is the body effect: (gm_c + gmb_c)/gm_c = 1.389, plus ro_c.

### Vout,min, hand

    Vout,min,hand = Vdsat_b + Vdsat_c = 0.1501 V + 0.1425 V = 0.2926 V
    Vov_b + Vov_c (the documents' 2·Vov)  = 0.1499 V + 0.1334 V = 0.2833 V
    2 × Vov_b                             = 0.2998 V

Simulated vmin (extracted, tt, 1 % criterion, 5 mV steps): 0.345 V.
Ratio Vdsat_b + Vdsat_c to vmin: 0.2926 / 0.345 = 0.848.
Ratio Vov_b + Vov_c to vmin: 0.2833 / 0.345 = 0.821.
Ratio 2 × Vov_b to vmin: 0.2998 / 0.345 = 0.869.

Where the 1 % is spent, from a scratch sweep of the same bias in 1 mV steps (plain ngspice on the extracted netlist,
not committed, 2026-12-25):
- At Vout = 0.500 V the current is 0.344 % below its 1.5 V value (the finite rout over 1.0 V).
- At Vout = 0.345 V: −0.952 %. At 0.340 V: −1.004 %.
- At Vout = 0.285 V (Vx + Vdsat_c = 0.1421 V + 0.1425 V): −2.03 %.

## The bottom device is in triode at this bias

At tt, 27 °C, IB = 1.25 µA (hand deck run above):
1. The output bottom unit has Vds = 0.1421 V against Vdsat = 0.1501 V: Vds − Vdsat = −8.0 mV.
2. Its gds is 2991.6 nS, 237 times the cascode unit's 12.609 nS.
3. Its ro is 0.3343 MΩ per unit, against 79.31 MΩ for the cascode unit.
4. With ro_b equal to ro_c, gm_c·ro_c² of the branch would be 1117.4 × 9.913 MΩ = 11.08 GΩ, 151 times the simulated 73.31 MΩ.
5. The reference bottom units sit at the same point: Vds = 0.1417 V, Vdsat = 0.1501 V.
   So the copy stays accurate: iout = 10.0097 µA, 0.097 % above 10 µA.

Why Vx falls short:
1. Vb = 1.1371 V. The Vb string's unit at S has Vth = 0.8024 V, so the string's Vov is 0.3347 V.
   The square law's 2·Vov_b is 0.2998 V: the string gives 34.9 mV more.
2. The cascode's Vth is 0.8615 V at Vsb = 0.1422 V, 59.1 mV above the bottom unit's 0.8024 V (body effect).
3. The cascode's Vov is 0.1334 V.
4. Vx = Vb − Vgs_c = 1.1371 V − 0.9949 V = 0.1422 V = 0.3347 V − 0.0591 V − 0.1334 V.
5. Equivalently: the Vb string's unit at IB has Vgs = 0.9951 V and Vsb = 0.1419 V, within 0.3 mV of the output cascode.
   The three lower string units hold 0.1419 V between them; the unit at S holds Vds = 0.0359 V.
   Vx is the drop across three series units in triode at gate Vb.

### The same bench with IB lowered and raised (tt)

Only IB changes. IIN = 2.5 µA, Vout = 1.5 V, the library is unchanged.
rout, vmin, vb, vx, iout: scratch run `signoff sim /tmp/cc/ib/char_ib.toml cascode_char_ib --corner tt`, 2026-12-25, 8 cores,
extracted netlist. The scratch deck is benches/cascode_char.sp with `Iib 0 ib DC {ib_bias}`; the scratch row sets
`at = {ib_bias = [...]}`. Neither file is committed.
Vdsat_b and gds_b: benches/cascode_hand.sp with the Iib line and the .include path edited by sed, one ngspice run per
IB in build/run/cascode-hand-ib/ib_IB/, 2026-12-25, schematic.
Vds_b − Vdsat_b uses the schematic's Vds_b, which differs from the extracted vx by under 0.1 mV in every row.

| IB (µA) | vb (V) | vx (V) | Vdsat_b (V) | Vds_b − Vdsat_b (mV) | gds_b per unit (nS) | rout (MΩ) | vmin (V) | iout (µA) |
|---|---|---|---|---|---|---|---|---|
| 0.625 | 1.0336 | 0.0680 | 0.1904 | −122.5 | 14262 | 24.96 | 0.455 | 10.024 |
| 1.25 | 1.1371 | 0.1421 | 0.1501 | −8.0 | 2991.6 | 73.31 | 0.345 | 10.010 |
| 1.875 | 1.2147 | 0.1983 | 0.1446 | +53.6 | 992.7 | 178.99 | 0.325 | 10.004 |
| 2.5 | 1.2796 | 0.2456 | 0.1430 | +102.5 | 460.2 | 418.52 | 0.330 | 10.002 |
| 3.75 | 1.3883 | 0.3253 | 0.1419 | +183.4 | 177.3 | 1571.1 | 0.345 | 10.001 |
| 5 | 1.4799 | 0.3932 | 0.1414 | +251.7 | 101.1 | 2814.8 | 0.360 | 10.001 |

Read from the table:
1. rout follows the bottom device's region: 24.96 MΩ at 122.5 mV into triode, 178.99 MΩ at 53.6 mV into saturation.
2. vmin is lowest, 0.325 V, at IB = 1.875 µA. Above it vmin rises with vx, as Vout,min ≈ Vx + Vdsat_c.
3. iout stays within 0.25 % of 10 µA over the whole range: the reference branch follows the output branch.
4. The slides' "in practice 1/5 (W/L)" adds a fifth series unit to the string, which raises Vx.
   The case dm_cascode_n_2x8_vb1s5_id_r1_d1 measures it: see the next section.

Limits of this table:
- Above about 400 MΩ the rout figure depends on the solver's gmin. At IB = 5 µA, a scratch schematic run with
  gmin = 1e-15 S (reltol 1e-7, abstol 1e-18 A, vntol 1e-10 V) gave 3264 MΩ against 2815 MΩ at the defaults.
  At IB = 1.25 µA the same options gave 73.56 MΩ against 73.30 MΩ (+0.35 %).
- At IB ≥ 2.5 µA Rout,full of the hand deck is 0.94 (2.5 µA) to 0.54 (5 µA) of the simulated rout.
  That gap was not examined.

## The (W/L)/5 Vb diode

Case: dm_cascode_n_2x8_vb1s5_id_r1_d1 (`cascode -polarity n -ratio 2:8 -vb 1/5 -order id -dummies 1`): the same
branches, a Vb string of 5 series units, interdigitated in one row (the odd string takes the middle site).
Bench: benches/cascode_char_vb5.sp, the same bias and measurement as benches/cascode_char.sp.
Rows: cascode_vb5_rout, cascode_vb5_vmin (stretch rows, no limit).
Run: `signoff sim signoff/primitives.toml cascode_char_vb5`, 2026-12-25, 8 cores, extracted netlist, deck and rows of commit fed7362.
The deck of commit 27b2ec1 gave the same values: `signoff sim signoff/primitives.toml cascode_char_vb5`,
2026-12-25, 8 cores, 4.5 s wall.

| corner | iout (µA) | rout (MΩ) | vmin (V) | vb (V) | vx (V) | vin (V) |
|---|---|---|---|---|---|---|
| tt | 10.006 | 129.92 | 0.330 | 1.1807 | 0.1737 | 0.9466 |
| ss_cold | 10.005 | 113.03 | 0.285 | 1.2268 | 0.1443 | 1.0337 |
| ff_hot | 10.008 | 146.44 | 0.390 | 1.1190 | 0.2149 | 0.8263 |

Read from the table, against the (W/L)/4 case at tt:
1. vx rises from 0.1421 V to 0.1737 V: 23.6 mV above the bottom unit's Vdsat of 0.1501 V (the schematic figure of the
   (W/L)/4 hand deck, same device and current), where the (W/L)/4 case sits 8.0 mV below it.
2. rout rises from 73.31 MΩ to 129.92 MΩ (1.77 times).
3. vmin falls from 0.345 V to 0.330 V.
4. The hand deck was not run on this case; its Vdsat at ss_cold and ff_hot is not known.

## Reference documents

"Current mirrors and bias circuits: current replication, cascode and start-up circuits", section 4:
- Rout ≈ gm3·ro3·ro2, about gm·ro times the single device.
- Its example: Id = 100 µA, L = 1 µm, λ = 0.05 V⁻¹, ro ≈ 200 kΩ, gm ≈ 0.74 mS, Rout ≈ 30 MΩ.
- Standard cascode headroom Vth + 2·Vov ≈ 0.99 V; wide-swing Vout,min ≈ 2·Vov ≈ 0.54 V (Vov = 0.27 V), output resistance about unchanged.
- The example is a 0.18 µm process at 100 µA; this case is a 3.3 V device at 1.25 µA per unit. Its 30 MΩ is no limit here.

Lecture slides "Current mirrors and reference sources", part 1, the low-voltage cascode mirror:
- Vout,min = 2·Vov.
- Vb must keep the output bottom device saturated: Vb − Vgs(cascode) ≥ Vov.
- Optimal Vb = Vgs(cascode) + Vov, which gives Vout,min = 2·Vov. An upper limit on Vb keeps a third device saturated.
- "In practice 1/5 (W/L)" for the Vb device, to leave design margin.
- This case uses (W/L)/4, the optimum without margin. Its square-law Vb is Vth + 2·Vov with the bottom device's Vth,
  while Vgs(cascode) carries the body effect, 59.1 mV at tt. At tt the bottom device sits 8.0 mV into triode.

## What was not run

1. The hand deck at ss_cold and ff_hot: not run. The bottom device's region at those corners is not determined.
   The bench cannot read device parameters on the extracted netlist (devices are renumbered).
2. The (W/L)/5 case: measured by its bench only (section above); the hand deck, mismatch and other biases not run.
3. rout at other output voltages than 1.45 V to 1.55 V: not run.
4. Mismatch (Monte Carlo) of this case: not run.
5. AC, noise and transient benches: not run.
6. The full sign-off ran after this page's figures: `signoff run signoff/primitives.toml` at commit 39edf83, SIGNOFF PASS
   (35 cells, 16 faults), 2026-12-25; the (W/L)/4 figures above are unchanged in that run's spec check.
7. `make test` ran in the same CI run (`bash .ci/run` on a clean clone): 626 passed, 0 failed.
8. A layout fault run of this bench: not run. Under a layout fault only nets labelled in the top cell are reachable,
   so v(xdut.x1) may not be.
