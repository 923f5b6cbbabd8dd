# Budget: measured times

Each figure names its run. Machine: 8 cores, 23 GiB; "2 cores" runs are pinned with `taskset -c 0,1`.
Times are benchmarks written here, never timed tests.

## Architecture section 11 budgets

| budget | limit | measured | run |
|---|---|---|---|
| .ci/run on a 2-core machine | ≤ 60 min (hard limit 120 min) | 3 382 s (56 min 22 s) on 2 cores (clean clone, empty HOME; 58 cells and the block, 1531 tests, make sizing, primitives sign-off with 37 faults, bmref sign-off on the extracted layout with row 5 at 1 600 samples and 4 fault entries) | `taskset -c 0,1 bash .ci/run`, commit 0a042bb, 2026-12-26 |
| earlier, row 5 at tt alone | | 1 608 s on 2 cores (1527 tests, bmref sign-off with 200 Monte Carlo points) | the same command, commit fee7f46, 2026-12-26 |
| earlier, schematic only | | 701 s on 2 cores (57 cells, 37 faults, 1484 tests, make sizing, bmref benches of rows 1 to 6, the stretch rows and the baseline at 21 corners, 4 schematic faults) | `taskset -c 0,1 bash .ci/run`, commit 782311d, 2026-12-25 |
| earlier, before the start-up | | 574 s on 2 cores (1292 tests, bmref benches of rows 1 to 5, the stretch rows and the baseline, 3 schematic faults) | the same command, commit 21d959a, 2026-12-25 |
| earlier, before the guarded benches | | 518 s on 2 cores (57 cells, 37 faults, 1107 tests, bmref benches of rows 1 to 5 at 21 corners) | the same command, commit 39f9f3f, 2026-12-25 |
| earlier, before the bmref benches | | 443 s on 2 cores (57 cells, 37 faults, 984 tests, make sizing) | the same command, commit 4931808, 2026-12-25 |
| earlier, 54 cells | | 393 s on 2 cores; 286 s on 8 cores (37 faults, 902 tests) | the same commands, commit bc3fd62, 2026-12-25 |
| earlier, 36 cells | | 302 s on 2 cores; 247 s on 8 cores (21 faults, 753 tests) | the same commands, commit aad2222, 2026-12-25 |
| earlier, 35 cells | | 188 s on 2 cores; 145 s on 8 cores (16 faults) | the same commands, commit 39edf83, 2026-12-25 |
| bmref sign-off on 2 cores | ≤ 35 min | 2 881 s (48 min 1 s), over the budget, inside the .ci/run above: drc 8 s, lvs 2 s, pex 7 s, spec 1 736 s (1 600 Monte Carlo points of row 5 at four corners, 42 extracted start-up transients, the other benches at 21 corners), faults 1 145 s, of which startup_drain_open's 42 start-up transients took 1 012 s | the .ci/run above, bmref's report.json |
| earlier, row 5 at tt alone | | 1 194 s (19 min 54 s) on 2 cores on the extracted layout: drc 6 s, lvs 3 s, pex 9 s, spec 585 s (42 extracted start-up transients, 200 Monte Carlo points, the other benches at 21 corners), faults 608 s (4 entries, each with its copy's extraction and its row at every corner of the row, the 42 start-up transients of startup_drain_open among them) | `taskset -c 0,1 signoff run signoff/bmref.toml`, commit 117efd8, 2026-12-26 |
| earlier, schematic only, with the start-up | | 288 s on 2 cores: 42 start-up transients, the other benches at 21 corners, 200 Monte Carlo points (spec 151 s), and 4 fault entries, 42 start-up transients of startup_drain_open among them (faults 136 s). Not in it yet: the patched block builds and extractions | `taskset -c 2,3 signoff run signoff/bmref.toml`, commit d1c6701 (its tree before the commit), 2026-12-25 |
| earlier, before the start-up | | 116 s on 2 cores with the guarded benches at reltol 1e-7 and the baseline deck at 21 corners (spec 93 s, faults 22 s) | `taskset -c 2,3 signoff run signoff/bmref.toml`, commit 1530be8, 2026-12-25 |
| earlier | | 127 s on 2 cores for the schematic-level terms: 6 benches at 21 corners (dc at tt), 200 Monte Carlo operating points, and 3 fault entries (supply and swing at 21 corners, iout_tt at tt). Not in it yet: 42 start-up transients, 42 for the start-up fault, and the three patched block builds and extractions | `taskset -c 0,1 signoff run signoff/bmref.toml`, commit 12e4b09, 2026-12-25 |
| primitives sign-off on 2 cores | ≤ 12 min | 58 cells and 37 faults, inside the .ci/run above at commit 0a042bb: drc 34 s, lvs 50 s, pex 50 s, spec 93 s, faults 58 s, the groups overlapping, about 150 s in all | the .ci/run above |
| earlier, 54 cells | | 54 cells and 37 faults, 2 cores, inside .ci/run at the same commit: drc 24 s, lvs 45 s, pex 47 s, spec 105 s, faults 70 s, the groups overlapping | `signoff run signoff/primitives.toml`, commit bc3fd62, 2026-12-25 |
| earlier, 36 cells | | 21 faults, 2 cores: drc 17 s, lvs 31 s, pex 31 s, spec 66 s, faults 73 s, the groups overlapping | `signoff run signoff/primitives.toml`, commit aad2222, 2026-12-25 |
| earlier, 35 cells | | about 2.5 min for 35 cells and 16 faults (2 cores, inside the .ci/run above: drc 18 s, lvs 32 s, pex 32 s, spec 61 s, faults 66 s, the groups overlapping); 95 s on 8 cores | `signoff run signoff/primitives.toml`, commit 39edf83, 2026-12-25 |
| earlier, 12 cells | | 31 s .ci/run (8 cores); 40 s primitives sign-off (2 cores) | commit c75682f, 2026-12-25 |
| one ngspice run | one thread | mirror_mc: 200 operating points in about 9 s on 8 cores | `signoff run signoff/primitives.toml`, spec check, 2026-12-25 |

The four fault entries of the bmref sign-off are those of commit 117efd8, where they took 608 s. The difference
was not traced.

## bmref benches, one run each

One run of each deck as signoff wrote it (`ngspice -b run.sp` in its run folder of the bmref sign-off at commit 117efd8),
pinned to one core with `taskset -c 1`, schematic level, on the 8-core machine. About 1 s of each run is the
reading of the kit's models. Repeats of the same run spread by up to 30 % (tempco 1.93 s and 2.89 s).

| deck | corner | operating points | time |
|---|---|---|---|
| dc.sp | tt | 1 | 1.45 s |
| supply.sp | ss_hot_rlow | 13 | 1.88 s |
| rout.sp | ss_hot_rlow | 8 | 1.54 s |
| swing.sp | ss_hot_rlow | 17 | 2.86 s |
| tempco.sp | ss_hot_rlow | 35 | 2.89 s |
| psrr.sp | ss_hot_rlow | 1 and one ac point | 1.11 s |
| mc.sp | tt, sample 1 | 1 | 1.48 s |
| startup.sp | the 42 runs of one sign-off, 8 cores | 3 operating points and one transient each | 17.5 s in all for the 42 (`signoff sim signoff/bmref.toml startup --schematic`, before the .ic line), about 3 s a run for the 1 ms ramp |
| the start-up study | 479 runs on 8 cores, six at once | | 5 min 18 s (`tclsh sizing/startup_study.tcl`, commit 139d7a2) |

The same 200 Monte Carlo samples took 105 s through `taskset -c 1 signoff sim signoff/bmref.toml mc --schematic
--samples 200`, about 0.53 s a sample.

## bmref benches on the extracted block

Each bench's runs in the sign-off at commit 117efd8, from the deck's writing to the log's last line, summed over its runs, and
the span from its first run's start to its last run's end with two runs at a time. The extracted netlist has 1 022
nodes, 10 165 resistors and 1 120 capacitors. One start-up transient takes about 13 s with KLU, against about 100 s
with ngspice's default solver (the first sign-off of the block, at commit 550ce22 with a two-row floor plan,
stopped after 17 of its 42 start-up transients).

| bench | runs | time per run | sum | span on 2 cores |
|---|---|---|---|---|
| dc | 1 | 1.9 s | 1.9 s | 1.9 s |
| supply | 21 | 3.6 s | 75 s | 41 s |
| rout | 21 | 2.1 s | 44 s | 25 s |
| swing | 21 | 3.4 s | 72 s | 39 s |
| mc | 200 | 1.1 s | 224 s | 118 s |
| tempco | 21 | 5.3 s | 111 s | 61 s |
| psrr | 21 | 1.3 s | 27 s | 15 s |
| startup | 42 | 13.1 s | 549 s | 281 s |
| baseline | 21 | 1.5 s | 31 s | 16 s |

## Build and tests

| step | measured | run |
|---|---|---|
| `make` (12 case cells: GDS and three views) | 1.9 s (8 cores); 2.2 s (2 cores) | `time make`, `time taskset -c 0,1 make`, 2026-12-25 |
| `make` (35 case cells) | 7.0 s (8 cores) | `time make`, commit 39edf83, 2026-12-25 |
| `make test` (tclsh tests/all.tcl: 506 tests) | 12.8 s | `time tclsh tests/all.tcl`, 2026-12-25 |
| tclsh tests/all.tcl (1140 tests), inside .ci/run on 2 cores | 233 s, from tcltest's begin and end stamps | `taskset -c 0,1 bash .ci/run`, commit 21d959a, 2026-12-25 |
| primitives sign-off (57 cells, 37 faults), inside the same run | drc 25 s, lvs 40 s, pex 39 s, spec 79 s, faults 50 s, the groups overlapping | the same run |
| bmref sign-off, inside the same run | spec 95 s, faults 21 s | the same run |
| tclsh tests/all.tcl (760 tests), inside .ci/run on 2 cores | 160 s, from tcltest's begin and end stamps | `taskset -c 0,1 bash .ci/run`, commit bc3fd62, 2026-12-25 |
| tclsh tests/all.tcl (635 tests), inside .ci/run on 2 cores | 117 s, from tcltest's begin and end stamps | `taskset -c 0,1 bash .ci/run`, commit aad2222, 2026-12-25 |
| signoff checks, 12 cells, 8 cores | drc 6 s, lvs 2 s, pex 2 s, lef 1 s, rebuilt 1 s, spec 9 s, faults 8 s | `signoff run signoff/primitives.toml`, 2026-12-25 |

## Layout invariants and faults

| step | measured | run |
|---|---|---|
| `make check-layout` (12 case cells, 5 invariants) | 1.5 s (8 cores) | `time make check-layout`, 2026-12-25 |
| `$PYTHON_EXE tests/run_py.py` (43 tests, fixtures drawn at test time) | 14.4 s | `time $PYTHON_EXE tests/run_py.py`, 2026-12-25 |
| signoff faults check (6 layout faults and mc_dead_output) | 150 s on 8 cores | `time signoff run signoff/primitives.toml --only faults`, 2026-12-25 |

