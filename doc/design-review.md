# Design review table

One row per finding of the plan's review (R1 to R12, in the shared design review) and per case of the second
review (issue 6). Each row names the test or run that covers it, or the stage that will.
A row marked "open" stands in signoff/pending with its reason.

## First review (R1 to R12)

| finding | subject | covered by | state |
|---|---|---|---|
| R1 | partner rule for series devices, the Vb diode and resistors | lib/pattern.tcl proves centroids over whole devices (p/s devices counted as p·s units): tests/pattern.test. checks/layout.py merges parallel and series units into devices before it pairs partners: tests/test_layout.py fixtures of a series device, a cascode with its Vb diode string, a resistor string and a p cell, each passing as drawn and failing after one swap. Generated series devices: the Vb diode of every cascode case (1/4 and 1/5) and the mirror case dm_mirror_n_4x1s4_cc_r2_d2 pass LVS and the five invariants; tests/primitives.test `mirror-series-device`, `cascode-net-map`, `cascode-vb-centroid` | met |
| R2 | rebuilt views compared with themselves; CI built nothing | generators write build/views/; only `make views` writes views/; signoff/primitives.toml [[rebuilt]] compares views/ with build/views/ (spice, lef, sym: 36 items pass); .ci/run runs `make` first; tests/build.test `make-builds-every-case` | met for the mirror cases |
| R3 | outline at the ring's edge cannot abut | tech/grid.tcl: prBoundary (235/4, from FIXED_BBOX); n-tap cells carry the n-well to the boundary with a halo of 1 track; p-tap cells keep a halo of 2 tracks of bare substrate. Four abutted pairs at 0 tracks (n beside p, p beside p, n beside n, n under p) are case cells; signoff's DRC passes on all four. A first try with a 1-track halo on p-tap cells failed hvi.2a (thick-oxide spacing 0.7 µm: the p-tap ring's thick-oxide area ends 0.275 µm inside the boundary), a rule the plan's abutment arithmetic did not list; the 2-track halo puts it 0.735 µm inside | met |
| R4 | checker without resistor, well and implant layers | checks/layout.py reads every layer it uses (n-well, psdm, nsdm, hvi, poly_res, rpm, urpm among them) from the kit's sky130A.lyp at run time and fails on a missing one: tests/test_layout.py (resistor-string fixture, p-cell fixture, a .lyp without a needed layer) | met |
| R5 | names could not tell cases apart | dm::pattern::cell_name encodes primitive, polarity, ratio (':' → x, '/' → s), order, rows, dummies and options (`_ss` for -split_source; the cascode adds `vb1s4`); tests/primitives.test `mirror-split-source-ports`, `mirror-series-device`; lib/cases.tcl refuses a repeated name; lib/build.tcl refuses a case whose name differs from the generator's: tests/pattern.test (name tests), tests/build.test `build-refuses-repeated-name`, `build-refuses-name-mismatch` | met |
| R6 | a zero-current reference passed rows 2, 3, 6a | bmref benches, stage 4 | open: bmref:spec:* |
| R7 | start-up figures passed a reference that never starts | bmref start-up bench, stage 4 | open: bmref:spec:startup_time, startup_current |
| R8 | bmref sign-off over 35 min | doc/budget.md, timed before stage 5 | open: bmref:* |
| R9 | series-stack start-up of 1 500 units | doc/startup-study.md, stage 4 | open: brief:study:startup |
| R10 | six faults rebuilt and rechecked every case | signoff/primitives.toml: one [[fault]] entry per fault and primitive, each building and checking one fixed cell (dm_mirror_n_2x8_cc_r2_d2 for the ratioed mirror); `signoff run signoff/primitives.toml --only faults`: 7 of 7 caught, 2026-12-25 | met for the mirror, the cascode (dm_cascode_n_2x8_vb1s4_cc_r2_d2: 6 entries) and the guard ring (dm_ring_n_plain_nfet_netS: ring_gap, ring_untied, pin_offgrid); `signoff run signoff/primitives.toml`: faults 16 of 16 caught, 2026-12-25. Differential pair and resistor array entries come with those primitives |
| R11 | about 95 cells against a cap of 60 | tests/cases/cases.tcl: 35 cases now: ratioed mirror 12 and wide-swing cascode 12 (3 sizes × 2 orders × 2 polarities, dummies 1 and 2 alternating), one more cascode with a (W/L)/5 Vb diode, 4 option cases, 2 rings around plain cells, 4 abutted pairs; differential pair (12) and resistor array (6) will bring it to 53 | met so far; open row brief:cases |
| R12 | no budget for one design iteration | doc/budget.md; the block iteration is stage 5 | open: bmref:* |

## Second review (issue 6)

Both cases hold for the plan: each is true of architecture sections 8 and 10 as written.

| case | subject | what the project does | state |
|---|---|---|---|
| 6.1 | start-up current injected into the core bypasses VSSU, so row 6b does not see it | The start-up branch is every injector, detector and bleed device. All of their static current returns through VSSU. No device of the branch sources current from VDD into a core node; an injector sinks from a core node (VBP) into VSSU. The rule stands in doc/startup-study.md; the start-up circuit is not built yet. | not built yet; open in the reason of pending row bmref:spec:startup_current |
| 6.2 | row 5 passes with sigma 0 % when every Monte Carlo sample is dead | A Monte Carlo bench prints no figure for a sample whose I1 or I4 is under 5 µA, so the sample is an error and never adds a value to the statistic. benches/mirror_mc.sp follows the rule now; planted fault tests/faults/mc_dead_output.patch leaves D4 open in all 200 samples and signoff's faults check shows row mirror_mismatch failing (run: `signoff run signoff/primitives.toml --only faults`, 2026-12-25). The bmref mc bench is not built yet; the rule stands in benches/README.md. | fixed for the mirror bench; bmref: not built yet, open in the reason of pending row bmref:spec:mismatch |
