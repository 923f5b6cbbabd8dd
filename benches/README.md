# Benches

Each bench is a plain ngspice deck with a .control script. Its title line says what it measures; doc/unit-study.md
and doc/cascode.md say how. A signoff bench instantiates its cell by name, and signoff supplies the models, the
corner, the seed and the cell (extracted). Every bench prints its figures as `name = number` lines.

## Rules every bench keeps

1. A bench prints every output under the same figure name, so each one is judged.
2. A Monte Carlo bench prints no figure for a dead sample: where I1 or I4 carries under 5 µA, it prints a line
   without ` = ` (for example `dii_dead: ...`) and no `dii_pct`. The sample is then an error, so a run of dead
   samples cannot give sigma 0 % (design review, issue 6 case 2). The bmref mc bench keeps this rule when it is
   written; its figure must never be a failure value such as 100 %.
3. A bench whose cell has no supply pin states so in its rows' reason.
4. A figure that a bench cannot measure is left out in the same way, with a line that names it: cascode_char.sp
   prints `cascode_dead: ...` where OUT1 carries under 5 µA, and `vmin_unresolved: ...` where the output holds
   1 % down to the end of its sweep. diffpair_char.sp and diffpair_mc.sp print `diffpair_dead: ...` where either
   side carries under 1 µA, and diffpair_mc.sp prints `vos_unresolved: ...` where its search ends with more than
   1 pA between the sides.

5. Every bmref bench compares its outputs' currents by magnitude with dead_ua, the guard of 1 µA in
   benches/guard.spice, which signoff/bmref.toml loads into every simulation by [spice] include (`.csparam` makes it
   a vector of the control script). A deck run alone with ngspice includes that file itself, as sizing/size.tcl does.
   A bmref deck run without it stops at once with a `guard_missing: ...` line and exit code 1, since ngspice takes
   a comparison with an undefined vector as false and would pass a dead output.
6. Every bmref bench judges each operating point before it reads a current: a labelled bias net (VBN, VCN, VBP,
   VCP, VB, VIN, NRS, ND2) outside VSS − 0.3 V to VDD + 0.3 V is a false solution. It prints a `false_solution:`
   line with the nets' voltages and is solved once more by source stepping; where it stays, a
   `false_solution_stays:` line follows and the bench prints its failure values, or no figure where its rule 2 or 4
   says so. The guard block is dc.sp's, word for word, in every bmref deck, and every bmref operating point is
   solved at reltol 1e-7.
7. rout.sp stops with `rout_unresolved: ...` and exit code 1 where an output carries the same current at both
   steps, and psrr.sp prints `psrr_unresolved: ...` and no figure for an output without ripple. A division by zero
   in ngspice leaves the last value in place, so either would otherwise print its neighbour's figure.
8. startup.sp takes each output's reference from the DC operating point of the start-up nodeset, ramps VDD from
   0 V over tramp, which signoff sets to 10 µs or 1 ms, and runs to tramp + 200 µs with gear integration and the
   time step held at tramp / 100, at most 0.5 µs. t90_us is the time after the ramp's end of the last sample at
   which the output's magnitude lies under 90 % of its reference's, and 0 where no sample does. It is 1200, the
   span plus 1000 µs, where the run does not end at its reference. That is a false solution that stays in the
   reference, a labelled net outside the window of rule 6 or NRS below VSS at the last sample
   (`startup_false: ...`), an output under dead_ua in the reference or at the end (`startup_dead: ...`), or an
   output whose last sample lies more than 10 % from its reference, signs kept (`startup_off: ...`). isu_na is
   the larger magnitude of the VSSU current at the run's end and in the reference. Before the ramp the deck draws
   1 µA more from VSSU, and unless the reading grows by 1000 nA within 1 % it stops with `startup_selftest: ...`
   and exit code 1. A transient that ngspice ends before tramp + 200 µs prints `startup_stopped: ...`, exits 1
   and prints no t90_us or isu_na, so that it is never read as a dead start-up. The ramp starts with every node at
   0 V: ngspice starts a transient run with uic from the nodesets, so the deck sets the six nodeset nets to 0 V by
   .ic. tests/startup_bench.test holds a stub with two states that stays in its zero state only because of it.

## Decks

| deck | cell | figures |
|---|---|---|
| mirror_copy.sp | dm_mirror_n_2x8_cc_r2_d2 | copy_err_pct, rout_mohm, vgs_v |
| mirror_mc.sp | dm_mirror_n_4x8x8x8x8_cc_r2_d1 | dii_pct (200 samples, sigma), i1_ua |
| cascode_char.sp | dm_cascode_n_2x8_vb1s4_cc_r2_d2 | iout_ua, rout_mohm, vmin_v, vb_v, vx_v, vin_v (doc/cascode.md) |
| cascode_char_vb5.sp | dm_cascode_n_2x8_vb1s5_id_r1_d1 | the same figures, the same control script |
| cascode_hand.sp | dm_cascode_n_2x8_vb1s4_cc_r2_d2, schematic level, run alone with `ngspice -b` | per-unit gm, gds, Vdsat for the hand calculation in doc/cascode.md |
| unit_mc.sp, unit_op.sp | the unit transistor, schematic level, run by sizing/unit_study.tcl | see doc/unit-study.md |
| diffpair_char.sp | dm_diffpair_n_2x2_cc_r2_d1 | gm_us, id_ua (each side), vs_v (doc/diffpair.md) |
| diffpair_mc.sp | dm_diffpair_n_2x2_cc_r2_d1 | vos_mv (200 samples, sigma) |
| dc.sp | bmref, schematic until the block is drawn | iout_ua (each output at 1.5 V; 0 for an output under the guard) |
| supply.sp | bmref | i33_ua, dii_pct (each output, VDD 3.0 V to 3.6 V; 100 % for an output under the guard) |
| rout.sp | bmref | rout_mohm (each output, Vout 1.45 V to 1.55 V; 0 for an output under the guard) |
| swing.sp | bmref | err_pct (each output, Vout 0.7 V to 1.5 V; 100 % for an output under the guard) |
| mc.sp | bmref | i1_ua, dii_pct (one sample a run; no figure for a dead sample) |
| tempco.sp | bmref | tc_ppm (each output, −40 °C to 125 °C; no figure for a dead output) |
| psrr.sp | bmref | psrr_10k_db (each output, ac on VDD at 10 kHz; no figure for a dead output) |
| startup.sp | bmref | selftest_na, t90_us (each output, after a ramp from 0 V over 10 µs or 1 ms; 1200 where the run does not end at its reference), isu_na |
| diffpair_hand.sp | dm_diffpair_n_2x2_cc_r2_d1, schematic level, run by sizing/diffpair_hand.tcl | per-unit Id, Vgs, Vth, Vov, gm for the hand gm |
| baseline.sp | bmref beside the documents' R into a diode of 10 kit units, one supply stepped from 3.3 V to 3.0 V | i33_ua, vgs_v, i30_ua, dii_pct, bmref_dii_pct (doc/baseline.md) |
| bmref_hand.sp | bmref, schematic, run by sizing/bmref_hand.tcl at tt | gm_us, gmbs_us, gds_ns, id_ua of each sink unit of IOUT1; IOUT1 at 3.25 V and 3.35 V; psrr_10_db |
| supply_sweep.sp | bmref, schematic, run by sizing/bmref_hand.tcl at ss_hot_rlow and fs_cold_rhigh | vdd_v, iout_ua of IOUT1 at each of 61 operating points, 3.0 V to 3.6 V in 10 mV steps |
| startup_return.sp | bmref with its loop broken at M1, run by sizing/startup_study.tcl | forced_ua, returned_ua, isu_na at 44 forced currents from 1 nA to 316 µA (doc/startup-study.md) |

The two cascode_char decks keep one control script, word for word. They do not include it from a shared file,
because signoff runs each deck in its own folder and drops the deck's own model and cell includes.
tests/cascode_bench.test checks that the two copies agree.

## Tests

tests/cascode_bench.test runs cascode_char.sp and cascode_char_vb5.sp on a behavioural stub of the cell, with a
known OUT1 current, and cascode_hand.sp on the committed schematic view. tests/diffpair_bench.test runs
diffpair_char.sp and diffpair_mc.sp on a stub with a known gm and offset, and tests/diffpair_hand.test runs
diffpair_hand.sp through sizing/diffpair_hand.tcl. tests/bmref_bench.test runs the seven bmref decks on a
behavioural stub of the block whose outputs carry currents of known law in VDD, Vout and temperature, and checks
each printed figure against its law, the guard just either side of 1 µA, each labelled net held 10 mV inside and
10 mV past either bound of the false-solution guard, and a run without benches/guard.spice or without a bmref cell. tests/unit_study.test runs unit_mc.sp and unit_op.sp through sizing/unit_study.tcl,
tests/baseline_hand.test runs baseline.sp through sizing/baseline_hand.tcl, and tests/bmref_hand.test runs
supply.sp, rout.sp, psrr.sp, supply_sweep.sp and bmref_hand.sp through sizing/bmref_hand.tcl. The figures are read
by sizing/figures.tcl, which fails on any line it cannot account for.

tests/startup_bench.test runs startup.sp on a behavioural stub of bmref whose output and VSSU currents and
labelled nets are pwl waveforms in time. Each holds its reference value at time 0, which the operating points see,
and follows its waveform from 1 ps on. Each t90 is held to the crossing of its waveform within one time step,
after both ramps, for crossings either side of 20 µs, a dip after the ramp and unequal outputs in both orders.
isu is checked with either sign and with either reading the larger, the labelled nets 10 mV inside and past the
window at the run's end, and the dead guard either side of 1 µA in the reference and at the end. A run that
ngspice stops, a run without benches/guard.spice and written logs with a figure line missing or garbled must
fail. The planted bugs startup_isu_signed, startup_t90_first and startup_selftest_scale in tests/faults are each
applied to a copy of the deck, and the tests that guard them must fail there.
