# Unit study: the unit W/L of the library

This study picks the one W/L from which every matched device is built as parallel units.
It measures, for unit L = 2, 4 and 6 µm at W = 4 µm, and for W = 2 µm, L = 2 µm (the plan's earlier probe point):
the units n per 10 µA sink at Vov ≈ 0.2 V, that sink's Vth, Vdsat and gm/Id, the mismatch σ(ΔI/I) of two such sinks,
and their gate area.
Schematic level only: ngspice operating points and Monte Carlo on the kit's models.
The decision is in section 9.

## 1. Setup

1. Devices: sky130_fd_pr__nfet_g5v0d10v5 for the sinks; sky130_fd_pr__pfet_g5v0d10v5 for operating points only.
2. Models: `$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice` (PDK_ROOT = /opt/pdk, kit sky130A).
3. Section `tt` for operating points (no mismatch); section `tt_mm` for mismatch; 27 °C.
4. Bias: 10 µA per device; |Vds| = 1.5 V; source and body tied (0 V for nfet, 3.3 V for pfet).
5. n parallel units are one subcircuit instance with `m = n` (n times the current) and `mult = n`.
   The kit's mismatch term divides by sqrt(l · w · mult), so this instance has the mismatch of n separate units.
   Check `units_equal_m_form` (section 5) measures that n separate instances give the same σ.
   "Current mirrors and bias circuits: current replication, cascode and start-up circuits", section 7, states that
   m parallel unit devices improve σ by √m; in the kit's model both forms carry that 1/√m.
6. Every figure is from the kit subcircuit's inner BSIM4 device, e.g. `@m.xn.msky130_fd_pr__nfet_g5v0d10v5[vth]`;
   the names are `[id]`, `[vth]`, `[vdsat]`, `[gm]` and `[gds]`.
7. Vov = Vgs − Vth, with Vth as BSIM4 reports it at the operating point (Vds = 1.5 V, Vbs = 0 V).
8. n is the count from 1 to 24 whose nfet Vov is nearest 0.2 V.
9. Row 4 of the specification (swing 0.7 V to 1.5 V, wide-swing cascode, Vout,min ≈ 2·Vov plus margin) is why
   Vov ≈ 0.2 V is the target. Row 5 (σ ≤ 1.5 % between two outputs) is the limit σ is held to.

## 2. Decks, driver and runs

- `benches/unit_op.sp`: Vgs, Vth, Vov, Vdsat, gm, gm/Id and gds of a 10 µA nfet sink and a 10 µA pfet source of
  n units, for n = 1 to 24. Drain and source are fixed sources. The gate voltage comes from 12 Newton steps
  Vg += (10 µA − Id) / gm, each step clamped to 0.2 V. n is stepped with `alterparam` and `reset`.
- `benches/unit_mc.sp`: IA and IB of two nfet sinks of n units at one fixed gate voltage (unit_op's Vgs for 10 µA),
  drains at 1.5 V; per sample dii = 200 · (IA − IB) / (IA + IB) in %, and ΔVth = VthA − VthB.
- Parameters: each deck's `.param` lines. `ngspice -b -D name=value` does not set a `.param`, so the driver writes a
  copy of the deck into the run's folder with its `.param` lines rewritten. As committed, each deck also runs alone
  with `ngspice -b` at L = 4 µm (unit_mc.sp: n = 4, 200 samples; run alone in /tmp with the same .spiceinit it gave
  σ = 1.191 % over seeds 1001 to 1200).
- `sizing/unit_study.tcl` (tclsh, tcllib `csv`): runs both decks for every point, each run in its own folder under
  `build/run/unit-study/<run>/`, with a `.spiceinit` of `set ngbehavior=hsa`, `set ng_nomodcheck` and
  `set num_threads=1`. At most 3 ngspice runs at once; loops are limited by count, nothing by seconds.
  It reads ngspice's output with `sizing/figures.tcl`, the parser that tests/cascode_bench.test also uses.
- A sample in which IA or IB is under 5 µA prints `dii_dead: ...` in place of dii_pct and ΔVth, and the run then
  prints no σ (benches/README.md, rule 2). The driver fails such a run.

Options of `tclsh sizing/unit_study.tcl`:

| option | default | meaning |
|---|---|---|
| `-samples N` | 1000 | Monte Carlo samples per point, at least 100 |
| `-jobs J` | 3 | ngspice runs at once, 1 to 3 |
| `-points {name ...}` | w4_l2 w4_l4 w4_l6 w2_l2 | study points; without w4_l4 the checks of section 5 fail as not run |
| `-kit_lib FILE` | `$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice` | where mismatch_factor and MC_MM_SWITCH are read (section tt_mm) |
| `-kit_global FILE` | `.../combined/continuous/models_global.spice` | where sw_mm_vth0_sky130_fd_pr__nfet_g5v0d10v5 is read |
| `-kit_fet FILE` | `.../combined/continuous/models_fet.spice` | where the delvto term of the nfet_g5v0d10v5 is checked |

The kit files set only the Pelgrom estimate of section 6; the simulations always load the library named in the decks.

The driver exits 1 on an ngspice exit code other than 0, on any line in stderr, on any stdout line that is neither
`name = number` nor one of 10 fixed ngspice status lines, on a missing or out-of-order figure, on a dead sample, on
an unreadable or garbled kit parameter (the message names the file and the parameter, and no simulation starts), and
on any failed check. PDK_ROOT unset, `-jobs 4` and `-samples 50` each exit 1 before any run. tests/unit_study.test
and tests/figures.test hold a case for each of these limits.

Outputs: `results.csv` (one row per point), `op-sweep.csv` (every n), `checks.csv`, `runs.csv`, `summary.txt`.

Every figure below comes from one driver run, at commit 27b2ec1:

    tclsh sizing/unit_study.tcl        (from the repository root, PDK_ROOT=/opt/pdk in the environment)

- Started 2026-12-25 12:53:51 UTC (machine clock).
- Machine: 8 cores (`nproc`), host `vm`; ngspice-45.
- Wall time: 89.3 s. 0 of 25 checks failed.
- Defaults: 1000 Monte Carlo samples per point, seeds 1001 to 2000; check runs as listed in section 5.
- Every figure on this page equals, in every printed digit, the figure of the run this page quoted before the
  Pelgrom check of section 6 changed (2026-12-25 09:50:27 UTC, 78.0 s wall).

| run | command (from the repository root) | s |
|---|---|---|
| op_w4_l2, op_w4_l4, op_w4_l6, op_w2_l2 | `cd build/run/unit-study/<run> && ngspice -b unit_op.sp` | 7.6, 7.0, 7.3, 7.4 |
| mc_w4_l2, mc_w4_l4, mc_w4_l6, mc_w2_l2 | `cd build/run/unit-study/<run> && ngspice -b unit_mc.sp` | 20.5, 20.9, 21.1, 17.7 |
| mc_w4_l4_repeat, _otherseed, _reseed, _mmoff, _units | same | 17.8, 8.9, 4.5, 6.5, 35.8 |

## 3. Figures

Operating point of one 10 µA nfet sink of n units, section tt, 27 °C, Vds = 1.5 V (runs op_<point>):

| point | W (µm) | L (µm) | n | n·W·L (µm²) | Vgs (V) | Vth (V) | Vov (V) | Vdsat (V) | gm/Id (1/V) | gds (nS) | 2·Vov (V) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| w4_l2 | 4 | 2 | 2 | 16 | 1.0057 | 0.8019 | 0.2038 | 0.1764 | 8.373 | 146.3 | 0.408 |
| w4_l4 | 4 | 4 | 4 | 64 | 1.0093 | 0.8024 | 0.2069 | 0.1893 | 8.313 | 86.4 | 0.414 |
| w4_l6 | 4 | 6 | 7 | 168 | 0.9916 | 0.7996 | 0.1920 | 0.1786 | 8.800 | 66.0 | 0.384 |
| w2_l2 | 2 | 2 | 4 | 16 | 1.0077 | 0.8031 | 0.2046 | 0.1764 | 8.328 | 249.4 | 0.409 |

Mismatch of two such sinks, section tt_mm, 27 °C, drains at 1.5 V, 1000 samples, seeds 1001 to 2000, one seed per
sample (runs mc_<point>):

| point | n·W·L (µm²) | σ(ΔI/I) (%) | 95 % interval of σ (%) | mean ΔI/I (%) | mean IA (µA) | σ(ΔVth) (mV) | AVT from run (mV·µm) | hand (gm/Id)·σ(ΔVth) (%) | hand (gm/Id)·AVT_kit/√(nWL) (%) | hand 2·σ(ΔVth)/Vov (%) | simulated / hand from run | simulated / kit hand |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| w4_l2 | 16 | 2.502 | 2.393 to 2.612 | 0.011 | 10.001 | 2.964 | 11.86 | 2.482 | 2.427 | 2.909 | 1.008 | 1.031 |
| w4_l4 | 64 | 1.244 | 1.189 to 1.298 | 0.005 | 10.000 | 1.482 | 11.86 | 1.232 | 1.205 | 1.433 | 1.009 | 1.032 |
| w4_l6 | 168 | 0.812 | 0.777 to 0.848 | 0.003 | 10.000 | 0.915 | 11.86 | 0.805 | 0.787 | 0.953 | 1.009 | 1.032 |
| w2_l2 | 16 | 2.486 | 2.377 to 2.595 | 0.011 | 10.001 | 2.964 | 11.86 | 2.468 | 2.414 | 2.898 | 1.007 | 1.030 |

- The 95 % interval is σ ± 1.96 · σ / sqrt(2 · (1000 − 1)).
- Every point uses the same seeds, so the same N(0, 1) draws: the ratios of σ between points carry no sampling
  error, while each σ alone carries ±2.2 % (one standard error). The equal AVT from run (11.86 mV·µm) at every point
  shows this.
- Correlation of dii with ΔVth over the samples: −0.999986 to −0.999999 (results.csv, correl_dii_dvth).
- The earlier probe in the architecture (4 units of W = 2 µm, L = 2 µm at 9.4 µA, 60 samples) gave 2.7 %.
  This study gives 2.486 % for the same device at 10 µA over 1000 samples; a 60-sample σ has a standard error of 9 %.

pfet of the same unit, 10 µA source, |Vds| = 1.5 V, section tt, n for Vov nearest 0.2 V (runs op_<point>; not a
mismatch figure):

| point | n | n·W·L (µm²) | Vov (V) | \|Vth\| (V) |
|---|---|---|---|---|
| w4_l2 | 5 | 40 | 0.208 | 1.007 |
| w4_l4 | 14 | 224 | 0.198 | 0.993 |
| w4_l6 | 21 | 504 | 0.202 | 0.996 |
| w2_l2 | 11 | 44 | 0.202 | 0.975 |

## 4. Vov against n

nfet sink at 10 µA, Vov in V, section tt (op-sweep.csv, runs op_<point>):

| n | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 |
|---|---|---|---|---|---|---|---|---|
| w4_l2 | 0.302 | **0.204** | 0.159 | 0.132 | 0.113 | 0.099 | 0.087 | 0.077 |
| w4_l4 | 0.445 | 0.306 | 0.244 | **0.207** | 0.181 | 0.162 | 0.147 | 0.135 |
| w4_l6 | 0.558 | 0.386 | 0.310 | 0.264 | 0.233 | 0.210 | **0.192** | 0.177 |
| w2_l2 | 0.444 | 0.303 | 0.242 | **0.205** | 0.179 | 0.160 | 0.145 | 0.133 |

- Checks bracket_nfet_<point> and bracket_pfet_<point>: at every point Vov runs from above 0.2 V at n = 1 to below
  0.2 V at n = 24, so the chosen n is not an end of the sweep.
- Every record's Id is within 10 ppm of 10 µA; the runs gave below 0.001 ppm.

## 5. How mismatch is on, and how the seed works

Mismatch switch:
1. Section `tt_mm` of the combined library sets `.param MC_MM_SWITCH=1` (section `tt` sets 0).
2. In the kit's nfet_g5v0d10v5 subcircuit, delvto holds the term
   `sw_mm_vth0_sky130_fd_pr__nfet_g5v0d10v5 * mismatch_factor * MC_MM_SWITCH * AGAUSS(0,1.0,1) / sqrt(l*w*mult)`.
3. sw_mm_vth0 of this device is 8.2 mV·µm per device (the kit's comment: "data 11.6/sqrt(2)"); between two devices
   that is AVT = √2 · 8.2 = 11.60 mV·µm.
4. This delvto term is the only mismatch term of the device: the deltox (oxide, β) line beside it is commented out.
   The kit's model has no β mismatch.

Seed:
1. Sample k runs `setseed (seed_first + k)`, then `mc_source` (re-reads the netlist and draws new AGAUSS values),
   then `op`. One seed per sample.
2. The netlist as first read (before the .control script) draws from an unseeded generator; no analysis runs on it.
3. `.options seed=N` in the deck was tried and rejected: `mc_source` re-reads it and resets the generator, so every
   sample came out equal.

Checks, all from the driver run of section 2 (checks.csv):

| check | run | figure | result |
|---|---|---|---|
| sigma_positive_<point> | mc_<point> | σ = 2.502, 1.244, 0.812, 2.486 % (limit > 0.1 %) | pass |
| same_seed_same_figures | mc_w4_l4_repeat | 1000 of 1000 samples equal in every printed digit to mc_w4_l4; σ 1.243574 % both | pass |
| other_seed_other_figures | mc_w4_l4_otherseed | seeds 50001 to 50200: 200 of 200 samples differ from mc_w4_l4; σ 1.273 % | pass |
| seed_per_sample | mc_w4_l4_reseed | seeds 1008 to 1010 alone give samples 7, 8, 9 of mc_w4_l4 in every digit | pass |
| mismatch_off_section_tt | mc_w4_l4_mmoff | section tt, 200 samples: max abs ΔI/I 5.6e-10 % (limit 1e-6 %), σ(ΔVth) 0 mV | pass |
| units_equal_m_form | mc_w4_l4_units | 4 separate m = 1 units per sink, seeds 50001 to 51000: σ 1.242 %; one m = 4 instance: 1.244 %; ratio 0.999 (limit 1 ± 4/√999 = 1 ± 0.127) | pass |
| lag1_<point> | mc_<point> | correlation of sample k with sample k + 1: 0.040 (limit 0.2; one standard error 0.032) | pass |

## 6. Pelgrom check

The check pelgrom_<point> compares the simulated σ(ΔI/I) of each point with the Pelgrom estimate from the kit's own
mismatch parameters, and fails outside 1 ± 0.15. The driver reads these parameters before any simulation starts:

| parameter | file (under `$PDK_ROOT/sky130A/libs.tech/combined/`) | value |
|---|---|---|
| sw_mm_vth0_sky130_fd_pr__nfet_g5v0d10v5 | continuous/models_global.spice | 8.200e-03 (V·µm per device) |
| mismatch_factor | sky130.lib.spice, section tt_mm | 1 |
| MC_MM_SWITCH | sky130.lib.spice, section tt_mm | 1 |
| delvto term of subcircuit sky130_fd_pr__nfet_g5v0d10v5 | continuous/models_fet.spice | sw_mm_vth0 · mismatch_factor · MC_MM_SWITCH · AGAUSS(0,1.0,1) / sqrt(l·w·mult), once |

AGAUSS(0,1.0,1) has σ = 1.0/1 = 1, so the kit's AVT between two devices is
√2 · sw_mm_vth0 · mismatch_factor · MC_MM_SWITCH · 1 = 11.5966 mV·µm, and the estimate of a point is
(gm/Id) · AVT_kit / sqrt(n·W·L), with gm/Id from op_<point>. A missing file, a value that is no number, a parameter
set twice, a missing section and a delvto without the term each stop the driver with a message that names the file
and the parameter.

Results of the run of section 2 (commit 27b2ec1, 1000 samples, seeds 1001 to 2000):

| point | simulated σ (%) | kit estimate (%) | simulated / estimate | result |
|---|---|---|---|---|
| w4_l2 | 2.502 | 2.427 | 1.031 | pass |
| w4_l4 | 1.244 | 1.205 | 1.032 | pass |
| w4_l6 | 0.812 | 0.787 | 1.032 | pass |
| w2_l2 | 2.486 | 2.414 | 1.030 | pass |

Worked at W = 4 µm, L = 4 µm, n = 4 (runs op_w4_l4 and mc_w4_l4):
1. gm/Id = 8.313 1/V (op_w4_l4).
2. Kit estimate: 8.313 1/V · 11.60 mV·µm / 8 µm = 1.205 %. Simulated: 1.244 %, ratio 1.032.
3. σ(ΔVth) = 1.482 mV over 1000 samples (mc_w4_l4), so the run's effective AVT = 1.482 mV · 8 µm = 11.86 mV·µm.
   It is 2.2 % above the kit's, one standard error of a 1000-sample σ, and it accounts for most of the ratio.
4. Against the run's own σ(ΔVth), (gm/Id) · σ(ΔVth) = 1.232 % and the ratio is 1.009: the linear gm/Id model of
   the current misses the simulation by under 1 %.
5. The square-law form of "Current mirrors and bias circuits: current replication, cascode and start-up circuits",
   section 3, σ(ΔI/I) ≈ 2·σ(ΔVth)/Vov, gives 2 · 1.482 mV / 0.2069 V = 1.433 %: 15 % above the simulation.
   The reason: at Vov = 0.207 V the device is in moderate inversion, gm/Id = 8.31 1/V against 2/Vov = 9.67 1/V.
6. β term: the kit's model has none (section 5, item 4). With the same article's section 3 typical A_β of 1 to 2 %·µm
   (a figure for another process, not measured here), the term at 64 µm² is 0.125 to 0.25 % and the sum in
   quadrature is 1.250 to 1.268 %.

Why the estimate comes from the kit's files: the check used to hold simulated / ((gm/Id) · σ(ΔVth)) within 0.5 to 2,
with σ(ΔVth) from the same simulation, so a deck that doubled the mismatch moved both sides alike. The planted fault
tests/faults/unit_mc_mismatch_double.patch sets mismatch_factor = 2 in benches/unit_mc.sp. At w4_l4 with 200
samples (`tclsh sizing/unit_study.tcl -points w4_l4 -samples 200 -jobs 2`, seeds 1001 to 1200):

| decks and driver | simulated σ (%) | check figure | pelgrom_w4_l4 |
|---|---|---|---|
| commit 27b2ec1 | 1.191 | 0.989 of the kit estimate 1.205 % | pass |
| commit e896fa8 with the fault | 2.381 | 1.008 of (gm/Id) · σ(ΔVth) = 2.361 % | pass |
| commit 27b2ec1 with the fault | 2.381 | 1.976 of the kit estimate 1.205 % | FAIL |

tests/unit_study.test runs the first and third rows. At 200 samples a σ carries a relative standard error of
1/sqrt(2 · 199) = 5.0 %. The clean deck's expected ratio, about 1.01 (item 4), lies 2.8 standard errors inside 1.15
and 3.2 inside 0.85, and the fixed seeds give 0.989 on every run. At 100 samples these margins would be 2.0 and 2.2
standard errors, too few to decide.

## 7. Gate area against L

| L (µm) | W (µm) | n | gate area per sink device n·W·L (µm²) | σ(ΔI/I) (%) | σ · sqrt(n·W·L) (%·µm) |
|---|---|---|---|---|---|
| 2 | 4 | 2 | 16 | 2.502 | 10.01 |
| 2 | 2 | 4 | 16 | 2.486 | 9.94 |
| 4 | 4 | 4 | 64 | 1.244 | 9.95 |
| 6 | 4 | 7 | 168 | 0.812 | 10.53 |

- At Vov ≈ 0.2 V a 10 µA sink needs total W/L ≈ 4 to 4.7; its gate area grows as L².
- Row 5 on the sink pair alone needs (gm/Id · AVT / 1.5 %)² = (8.313 1/V · 11.60 mV·µm / 1.5 %)² = 41 µm² with the
  kit's coefficient, 44 µm² with the run's AVT and the simulated / hand ratio of 1.009 (section 6, item 4).
- W = 2 µm and W = 4 µm at L = 2 µm give the same σ at the same area (2.486 % and 2.502 %, same draws).

## 8. Not run

1. The full output path (cascode devices, Vb bias, the core): σ here is of the sink devices only. Row 5's figure
   includes the rest of the path; if the rest adds more than sqrt(1.5² − 1.244²) = 0.84 % in quadrature, row 5 fails.
2. Row 4 (swing) was not simulated; only 2·Vov is given.
3. pfet mismatch: not run. The kit's pfet_g5v0d10v5 coefficient is 12 mV·µm per device, marked "estimated" in the kit.
4. Corners other than tt and temperatures other than 27 °C: not run.
5. Process Monte Carlo (section mc): not run; only mismatch (tt_mm).
6. Layout and extraction: not run; schematic level only.
7. Unit footprints at L = 2 and 6 µm were not measured; the 25.6 µm² footprint at L = 4 µm is the architecture's.
8. The load time of libs.tech/ngspice's library against the combined one was not measured; only the combined one
   was used.
9. n between integers: not possible; at L = 4 µm, n = 4 gives Vov = 0.207 V and n = 5 gives 0.181 V.

## 9. Decision

Frozen unit: W = 4 µm, L = 4 µm, for sky130_fd_pr__nfet_g5v0d10v5 and sky130_fd_pr__pfet_g5v0d10v5.

1. A 10 µA sink is n = 4 units: Vov = 0.207 V, Vth = 0.802 V, Vdsat = 0.189 V, gm/Id = 8.31 1/V (op_w4_l4).
2. 2·Vov = 0.414 V: 0.286 V below row 4's lowest output voltage of 0.7 V.
3. σ(ΔI/I) of two sinks = 1.244 % over 1000 samples, 95 % interval 1.189 to 1.298 % (mc_w4_l4):
   0.256 % below row 5's 1.5 %; the hand figure is 1.232 %.
4. Gate area: 64 µm² per sink device.
5. L = 2 µm fails row 5 on the sinks alone: 2.502 % at 16 µm² (1.67 times the limit); so does the earlier probe unit
   W = 2 µm, L = 2 µm: 2.486 %.
6. L = 6 µm gives 0.812 % at 168 µm² and 7 units: 2.6 times the gate area and 1.75 times the units of L = 4 µm, for
   0.43 % less σ.
7. The same unit makes a 10 µA pfet source of 14 units at Vov = 0.198 V (224 µm²).
