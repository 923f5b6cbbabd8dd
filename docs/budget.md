# Budget: measured times

Each figure names its run. Machine: 8 cores, 23 GiB; "2 cores" runs are pinned with `taskset -c 0,1`.
Times are benchmarks written here, never timed tests.

## Architecture section 11 budgets

| budget | limit | measured | run |
|---|---|---|---|
| .ci/run on a 2-core machine | ≤ 60 min (hard limit 120 min) | 31 s on 8 cores (clean clone, empty HOME) | `bash .ci/run`, commit c75682f, 2026-12-25 |
| primitives sign-off on 2 cores | ≤ 12 min | 40 s for 12 cells (2 cores); 11 s (8 cores) | `taskset -c 0,1 signoff run signoff/primitives.toml`, 2026-12-25 |
| one ngspice run | one thread | mirror_mc: 200 operating points in about 9 s on 8 cores | `signoff run signoff/primitives.toml`, spec check, 2026-12-25 |

## Build and tests

| step | measured | run |
|---|---|---|
| `make` (12 case cells: GDS and three views) | 1.9 s (8 cores); 2.2 s (2 cores) | `time make`, `time taskset -c 0,1 make`, 2026-12-25 |
| `make test` (tclsh tests/all.tcl: 506 tests) | 12.8 s | `time tclsh tests/all.tcl`, 2026-12-25 |
| signoff checks, 12 cells, 8 cores | drc 6 s, lvs 2 s, pex 2 s, lef 1 s, rebuilt 1 s, spec 9 s, faults 8 s | `signoff run signoff/primitives.toml`, 2026-12-25 |

## Layout invariants and faults

| step | measured | run |
|---|---|---|
| `make check-layout` (12 case cells, 5 invariants) | 1.5 s (8 cores) | `time make check-layout`, 2026-12-25 |
| `$PYTHON_EXE tests/run_py.py` (43 tests, fixtures drawn at test time) | 14.4 s | `time $PYTHON_EXE tests/run_py.py`, 2026-12-25 |
| signoff faults check (6 layout faults and mc_dead_output) | 150 s on 8 cores | `time signoff run signoff/primitives.toml --only faults`, 2026-12-25 |

Not measured yet: the bmref sign-off terms (one extracted start-up transient, one extracted MC operating point),
which architecture section 11 requires before the block layout.
