# Benches

Each bench is a plain ngspice deck with a .control script. Its title line and first comment say what it measures
and how. It instantiates its cell by name; signoff supplies the models, the corner, the seed and the cell
(extracted). It prints figures as `name = number` lines.

## Rules every bench keeps

1. A bench prints every output under the same figure name, so each one is judged.
2. A Monte Carlo bench prints no figure for a dead sample: where I1 or I4 carries under 5 µA, it prints a line
   without ` = ` (for example `dii_dead: ...`) and no `dii_pct`. The sample is then an error, so a run of dead
   samples cannot give sigma 0 % (design review, issue 6 case 2). The bmref mc bench keeps this rule when it is
   written; its figure must never be a failure value such as 100 %.
3. A bench whose cell has no supply pin states so in its rows' reason.

## Decks

| deck | cell | figures |
|---|---|---|
| mirror_copy.sp | dm_mirror_n_2x8_cc_r2_d2 | copy_err_pct, rout_mohm, vgs_v |
| mirror_mc.sp | dm_mirror_n_4x8x8x8x8_cc_r2_d1 | dii_pct (200 samples, sigma), i1_ua |
| cascode_char.sp | dm_cascode_n_2x8_vb1s4_cc_r2_d2 | iout_ua, rout_mohm, vmin_v, vb_v, vx_v, vin_v (doc/cascode.md) |
| cascode_hand.sp | the same cell, schematic level, run alone with `ngspice -b` | per-unit gm, gds, Vdsat for the hand calculation in doc/cascode.md |
| unit_mc.sp, unit_op.sp | the unit transistor, schematic level | see doc/unit-study.md |
