# Resistor array

`dm::resarray` in lib/resarray.tcl draws matched resistors of res_xhigh_po units in one array inside a p-tap
guard ring. Every resistor is built from the same unit, leaf/dm_runit.mag, and each resistor is p parallel strings
of s series units. The resistors of one array are partners: each resistor's body-area centroid lies on the others'.

The unit is sky130_fd_pr__res_xhigh_po_1p41, 1.41 µm wide with a drawn body of 7.05 µm and a contact head of
2.16 µm at each end. The kit's extraction gives it l = 7.21 µm, the body plus 0.08 µm into each head, and the
SPICE view uses that length. Its footprint is 4 tracks across and 27 tracks along the body (1.84 µm by 12.42 µm,
tech/grid.tcl), with one head at the bottom of the footprint and one at the top. Every body runs vertically.

## Ports

| port | role |
|---|---|
| R1A, R1B | the two ends of resistor 1 |
| R2A, R2B, ... | the ends of each further resistor, in the order of -ratio |
| B | guard ring, substrate, and both ends of every dummy |

A resistor's A end is the lower head of the first unit of each of its strings, and its B end the upper head of the
last unit.

## Arguments

| argument | meaning |
|---|---|
| -ratio | one entry per resistor, each p/s: p parallel strings of s series units, so 1/8 is eight units in series and 2/1 two in parallel |
| -order cc or id | common-centroid (two or more rows, point-symmetric) or interdigitated (mirror-symmetric rows) |
| -dummies N | dummy units at each end of every row, N of 1 or more |
| -rows R | optional row count, 2 for cc and 1 for id by default |

A bare count such as 2 is refused: as a mirror ratio it would mean two parallel units, half a unit's value, where
a resistor ratio suggests two units in series. The cell name writes each resistor as p s s, so
`-ratio 1/1:1/2:1/4 -order id -dummies 2` is dm_resarray_1s1x1s2x1s4_id_r1_d2.

## Floor plan

The array engine of lib/array.tcl places the units (doc/array.md). A resistor row has a channel below it and one
above it, and each channel holds one met2 bus per net. The lower head of a unit reaches its net's bus in the
channel below on a met1 stub one track left of the head's centre; the upper head reaches the channel above one
track right of it, so that the stubs of two rows that share a channel never meet. Vertical met1 spines left of the
array join each net's buses, and the B buses end on the ring.

Series units are joined by their joint net's bus and spine, in metal only; no joint passes through the substrate
or a tap. A resistor array has no tap strips between its rows, since it holds no diffusion.

## Pattern

lib/pattern.tcl places the units by the pattern rules of the mirror (doc/array.md) and proves, in exact
arithmetic, that every resistor's unit centroid equals every other's before anything is drawn. Every unit has the
same body, so the unit centroid is the body-area centroid that checks/layout.py measures.

A single resistor has no partner. Its units fill every site of the rows between the dummies, and the pattern
proves instead that its centroid is the centre of the whole grid, dummies included, which puts it in the middle of
its ring.

A bad pattern stops the build with a message that names the argument, the value given and the rule, and nothing is
written:

| input | refused because |
|---|---|
| `-ratio 1/2:` | resistor 2 is empty |
| `-ratio 1/0` | a series count must be a whole number of 1 or more |
| `-ratio 1/1:1/2 -order cc` | device 0 (resistor 1) has an odd unit count and needs the centre site, which 2 rows do not have |
| `-ratio 1:2:4` | each resistor must be written p/s |
| `-polarity n` | unknown option; the array is always in a p-tap ring |

## Case cells

| cell | arguments | units, dummies | size (µm) |
|---|---|---|---|
| dm_resarray_1s2x1s2_cc_r2_d1 | -ratio 1/2:1/2 -order cc -dummies 1 | 4, 4 | 15.18 by 39.10 |
| dm_resarray_2s2x2s2_id_r1_d2 | -ratio 2/2:2/2 -order id -dummies 2 | 8, 4 | 30.82 by 24.84 |
| dm_resarray_1s1x1s2x1s4_id_r1_d2 | -ratio 1/1:1/2:1/4 -order id -dummies 2 | 7, 4 | 29.90 by 26.68 |
| dm_resarray_1s2x1s4x1s8_cc_r2_d1 | -ratio 1/2:1/4:1/8 -order cc -dummies 1 | 14, 4 | 29.44 by 54.28 |
| dm_resarray_1s8_id_r1_d1 | -ratio 1/8 -order id -dummies 1 | 8, 2 | 27.60 by 25.76 |
| dm_resarray_4s8_cc_r2_d2 | -ratio 4/8 -order cc -dummies 2 | 32, 8 | 55.66 by 72.22 |

Each channel carries a bus for every joint, so the channels grow with the number of series units:
dm_resarray_4s8_cc_r2_d2 has 31 nets and channels of 32 tracks.

The planted layout faults of the resistor array run on dm_resarray_1s1x1s2x1s4_id_r1_d2. A resistor has no gate,
so its gate_turn fault (tests/faults/res_body_turn.patch) places one unit whose heads lie left and right of its
body.

## Measured values

Each resistor of the 1:2:4 ladder, dm_resarray_1s1x1s2x1s4_id_r1_d2, is measured on its extracted netlist, wiring
resistance included (parasitics "rc" in signoff/primitives.toml). sizing/resarray_value.tcl drives each A end to
0.1 V against B ends, dummies and ring at 0 V in one ngspice operating point at tt, 25 °C (the temperature of the
kit's sheet resistance), and divides 0.1 V by each A current.

The hand value of one unit is rs l / w = 2000 Ω × 7.21 µm / 1.41 µm = 10 226.95 Ω, and of a resistor p/s that times
s / p. rs is sw_sky130_fd_pr__res_xhigh_po_rs = 2000 Ω per square, read from
`$PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_res_nom.spice`. The drawn width and body length are read
from leaf/dm_runit.mag, and the 0.16 µm that the kit adds to the length from the res_xhigh_po_1p41 device line
(`l=l+0.16`) of `$PDK_ROOT/sky130A/libs.tech/magic/sky130A.tech`. A value or a ratio passes within 5 % of its hand
value.

| figure | extracted | hand | error | verdict |
|---|---|---|---|---|
| R1 | 10 843.1 Ω | 10 227.0 Ω | +6.03 % | FAIL |
| R2 | 21 670.6 Ω | 20 453.9 Ω | +5.95 % | FAIL |
| R3 | 43 330.3 Ω | 40 907.8 Ω | +5.92 % | FAIL |
| R2 / R1 | 1.99855 | 2 | −0.07 % | pass |
| R3 / R1 | 3.99610 | 4 | −0.10 % | pass |

Run: `signoff extract signoff/primitives.toml dm_resarray_1s1x1s2x1s4_id_r1_d2`, then
`tclsh sizing/resarray_value.tcl -cell dm_resarray_1s1x1s2x1s4_id_r1_d2 -netlist build/extracted/dm_resarray_1s1x1s2x1s4_id_r1_d2.spice`,
at commit e5733e1, 2026-12-25, signoff 1.6c, ngspice-45, one thread; exit code 1 (result FAIL).

The ratios hold to 0.1 %. The values miss the 5 % limit, and this stands as an open miss. The kit's model of one
unit reads 10 698.5 Ω without wiring, 4.6 % over rs l / w, on the hand-written netlist of tests/resarray_value.test
(`tclsh sizing/resarray_value.tcl -cell dm_resarray_1s1x1s2_id_r1_d1 -netlist tests/fixtures/resarray_value/plain.spice`,
same commit, exit code 0). By the
model's own equations in combined/continuous/models_resistors.spice, its effective width w − 0.056 µm adds 4.1 %,
its effective length l − 0.0592 µm takes 0.8 %, and its two heads of 188.2 Ω µm / (weff + 1.41 µm) add 136 Ω. The
wiring adds the rest: 145 Ω on R1, the stubs, buses, spines and contacts between its pins and its one unit.

The same run on dm_resarray_1s8_id_r1_d1 gave 86 649.3 Ω (hand 81 815.6 Ω, +5.91 %), and on
dm_resarray_4s8_cc_r2_d2 21 763.3 Ω (hand 20 453.9 Ω, +6.40 %), at the same commit.

## Mismatch

The library the project's benches load, `$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice`, takes
res_xhigh_po from `combined/continuous/models_resistors.spice`. There the body resistance carries a local mismatch
term, sw_mm_sky130_fd_pr__res_xhigh_po × mismatch_factor × MC_MM_SWITCH × AGAUSS(0, 1, 1) / √(w l mult), with
sw_mm_sky130_fd_pr__res_xhigh_po = 4.640e-02 in `combined/continuous/models_global.spice`, and each head a term of
sw_mm_sky130_fd_pr__res_generic_po_head = 6.300e-02 over √(w mult). MC_MM_SWITCH is 1 in the nine _mm sections,
such as tt_mm, and 0 in the corner sections and in mc. The global variation is the GAUSS(0, 0.04, 1) term of
sw_sky130_fd_pr__res_xhigh_po_rs under MC_PR_SWITCH, which is 1 in mc.

The statistics block in the comments of
`$PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__res_xhigh_po__base.model.spice` has an empty mismatch
section and a process line for sky130_fd_pr__res_xhigh_po__var_mult. It is the Spectre form and binds nothing in
ngspice. The same file's res_match term, body_pelgrom / √(w l mult) × MC_MM_SWITCH × AGAUSS(0, 1, 1), is ngspice
and is active wherever MC_MM_SWITCH is 1.

No matching figure of the array is given: no Monte Carlo run of it has been made.
