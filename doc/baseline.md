# The documents' example and the baseline reference

Two circuits of "Current mirrors and bias circuits: current replication, cascode and start-up circuits" are
recomputed here beside bmref: the beta-multiplier example of its section 6, and the resistor-biased reference of its
section 5, the baseline whose current follows VDD. Neither is part of the block.

## Beta-multiplier example

In the beta multiplier the diode device M1 and the K-times device M2 carry the same current I, and Rs in M2's source
takes the difference of their overdrives, so I·Rs = Vov1 − Vov2 with no VDD in the equation. With the square law
this gives

    Rs = (Vov1 − Vov2) / I,    K = (Vov1 / Vov2)²,    I = 2 / (µCox (W/L) Rs²) · (1 − 1/√K)²

where W/L is M1's. sizing/example.tcl solves the last for W/L. Its arguments, each with a positive number:

| argument | default | meaning |
|---|---|---|
| -vov1 | 0.30 | Vov1 of M1 (V) |
| -vov2 | 0.15 | Vov2 of M2 (V), below Vov1 |
| -i_ua | 10 | I (µA) |
| -ucox_ua | 270 | µCox (µA/V²) |

Section 6 states no µCox. The default is the documents' own NMOS figure, µnCox ≈ 270 µA/V², from the 0.18 µm example
of section 2. It is not a figure of the sky130 devices, which size.tcl sizes from ngspice operating points.

| figure | value |
|---|---|
| Rs | 15 kΩ |
| K | 4 |
| W/L of M1 | 0.8230 |
| W/L of M2 (K · W/L) | 3.292 |

The W/L of M1 gives back Vov1: 2 I / (µCox (W/L)) = 2 · 10 µA / (270 µA/V² · 0.8230) = 0.09 V², and √0.09 V² =
0.30 V. Run: `tclsh sizing/example.tcl` at commit d326dcd.

An argument without its value, a value that is not a positive number, an unknown argument and Vov2 not below Vov1
stop the script with exit code 1 and a message that names the argument. tests/example.test holds Rs and K to 15 kΩ
and 4 within 0.1 %, with the comparison taken just inside and just past 0.1 % on each side.

## Baseline: the resistor-biased reference

VDD feeds a resistor R into a diode-connected NMOS, so I = (VDD − Vgs) / R, and a change of VDD passes almost whole
into the current:

    ΔI / I ≈ ΔVDD / (VDD − Vgs)

The documents set Vgs = 0.72 V and 100 µA at 3.3 V, so R ≈ 25.8 kΩ, and report about 88 µA at 3.0 V, a change of
12 %. benches/baseline.sp builds the same circuit from the library's unit and holds bmref beside it, both fed by
one supply source that the deck steps itself from 3.3 V to 3.0 V:

| element | value |
|---|---|
| VDD | 3.3 V, then 3.0 V, set by the bench at every corner |
| R | 20.5 kΩ, ideal, fed through a 0 V source of its own that reads the current |
| diode | 10 units of sky130_fd_pr__nfet_g5v0d10v5, W = 4 µm and L = 4 µm each, in parallel: W/L = 10 |
| bmref | instance Xdut as in benches/dc.sp, each output held at 1.5 V, with the same nodeset |

Ten units make the documents' W/L of 10. R is (3.3 V − Vgs) / 100 µA at the diode's operating point at tt, 27 °C,
rounded to three figures as the documents round 25.8 kΩ.

The deck prints these figures, each as a `name = number` line:

| figure | meaning |
|---|---|
| i33_ua | current of the documents' reference at 3.3 V (µA) |
| vgs_v | its Vgs at 3.3 V (V) |
| i30_ua | its current at 3.0 V (µA) |
| dii_pct | 100 · (I(3.3 V) − I(3.0 V)) / I(3.3 V), the figure of the row baseline (%) |
| bmref_dii_pct | the same change of the magnitude of each bmref output's current, four lines, IOUT1 first (%) |

The control script follows benches/dc.sp. It stops with guard_missing when benches/guard.spice was not loaded, solves
each point to dc.sp's tolerances, and after each operating point runs dc.sp's false-solution guard word for word.
Where a false solution stays at either supply, the deck prints a `baseline_false:` note and no figure. Where a bmref
output carries less than dead_ua at either supply, it prints a `baseline_dead:` note naming the output and leaves
that output's bmref_dii_pct out, while the documents' figures still print.

bmref's nodeset reads {vdd}, the corner's supply, as in dc.sp, although the deck's supply is its own. The nodeset
only places the solver's start. Rerun with a nodeset for 3.3 V at ss_hot_rlow and fs_cold_rhigh, the deck gave the
same figures to five digits.

### Figures at every corner

Both circuits take the same step at each corner of signoff/bmref.limits.toml. The baseline column is dii_pct, and
the bmref column is the largest magnitude of the four bmref_dii_pct lines:

| corner | baseline (%) | bmref (%) |
|---|---|---|
| tt | 13.05 | 0.0197 |
| tt_cold_rlow | 13.35 | 0.0249 |
| tt_cold_rhigh | 13.35 | 0.0347 |
| tt_hot_rlow | 12.62 | 0.175 |
| tt_hot_rhigh | 12.62 | 0.0203 |
| ss_cold_rlow | 13.49 | 0.0244 |
| ss_cold_rhigh | 13.49 | 0.0339 |
| ss_hot_rlow | 12.75 | 0.203 |
| ss_hot_rhigh | 12.75 | 0.0218 |
| ff_cold_rlow | 13.21 | 0.0254 |
| ff_cold_rhigh | 13.21 | 0.0356 |
| ff_hot_rlow | 12.50 | 0.147 |
| ff_hot_rhigh | 12.50 | 0.0197 |
| sf_cold_rlow | 13.06 | 0.0242 |
| sf_cold_rhigh | 13.06 | 0.0339 |
| sf_hot_rlow | 12.37 | 0.156 |
| sf_hot_rhigh | 12.37 | 0.0194 |
| fs_cold_rlow | 13.64 | 0.0256 |
| fs_cold_rhigh | 13.64 | 0.0357 |
| fs_hot_rlow | 12.89 | 0.197 |
| fs_hot_rhigh | 12.89 | 0.0219 |

The four outputs of bmref agree to seven digits at every corner. A positive change is a current that falls with the
supply. The baseline is the same at res and cap low and high, because R is ideal and the diode's models do not follow
the resistor corner. bmref's change is largest at the hot corners with low resistors, where the supply row also finds
its worst corner (sizing/bmref_hand.tcl), and there it is still about 60 times below the baseline's.

Run: `signoff sim signoff/bmref.toml baseline --schematic --corner NAME`, once for each corner in turn, at commit
2ff58d9 with uncommitted changes, among them this deck and sizing/baseline_hand.tcl, PDK_ROOT=/opt/pdk, ngspice-45,
one thread. Each run replaces the last in build/signoff/bmref.sim.baseline/.

### Comparison with the hand figure at tt

sizing/baseline_hand.tcl runs the deck with ngspice at tt, 27 °C, in its own folder under build/run/. Below the
deck's title line it adds the kit's models, the temperature, tt's VDD of 3.3 V for bmref's nodeset, the cell files of
the schematic list of the bmref [[cell]] in signoff/bmref.toml (read as sizing/bmref_hand.tcl reads them), and
benches/guard.spice. Its options, each with a file, are -deck, -kit_lib and -toml.

Figures at tt, 27 °C, beside the documents':

| figure | documents | benches/baseline.sp |
|---|---|---|
| Vgs at 3.3 V | 0.72 V | 1.2481 V |
| R | 25.8 kΩ | 20.5 kΩ (20.519 kΩ for exactly 100 µA) |
| I at 3.3 V | 100 µA | 100.09 µA |
| I at 3.0 V | about 88 µA | 87.03 µA |
| change, 3.3 V to 3.0 V | 12 % | 13.05 % |
| hand ΔVDD / (VDD − Vgs) | 11.6 % | 14.62 % |
| simulated / hand | | 0.893 |

The script prints bmref's change of each output beside the baseline's. Run: `tclsh sizing/baseline_hand.tcl` at
commit 2ff58d9 with uncommitted changes, PDK_ROOT=/opt/pdk, ngspice-45, one thread; logs in build/run/baseline-hand/.

Vgs lies 0.53 V above the documents' 0.72 V, because the thick-oxide device's Vth is about 0.80 V
(doc/unit-study.md) against their 0.45 V. R then carries 2.05 V rather than 2.58 V, and the same 0.3 V step is a
larger share of it. The documents' 88 µA, (3.0 V − 0.72 V) / 25.8 kΩ, holds Vgs fixed and is the hand formula
itself. In the simulation Vgs falls with the current, by 0.3 V · (1 − 0.893) = 32 mV, and takes that much of the
step off R, so the simulated change lies below the hand figure.

The script exits 1 unless both checks pass:

| check | limit | reason |
|---|---|---|
| current | I(3.3 V) within 100 µA ± 1 % | R is sized for 100 µA at this corner |
| change | simulated / hand within 0.75 to 1.00, inclusive | see below |

With an ideal R the ratio is exactly 1 − ΔVgs / ΔVDD, and ΔVgs ≈ ΔI / gm, so the ratio is close to gm·R / (1 +
gm·R). It cannot exceed 1 while Vgs falls with the current. The lower limit of 0.75 admits a diode whose slope 1/gm
is up to a third of R, and the run's 0.893 lies well inside. A change off by a factor of 2 either way (0.45 or
1.79) fails.

The script also fails when dii_pct disagrees with the printed currents by more than 10⁻⁴ % points, when the current
at 3.3 V is not positive, when Vgs is not below 3.0 V, when the deck carries a .lib, .include or .temp line of its
own, and when the configuration holds no schematic list of bmref or the guard file is missing. A baseline_false or
baseline_dead note fails the run, as does a false solution that stays, while one solved again by source stepping
is read as any other run. The deck's output is read by sizing/figures.tcl: a missing, doubled or garbled figure,
other than exactly four bmref_dii_pct lines, any line it cannot account for, a line on stderr and a non-zero exit
each fail the run.

tests/baseline_hand.test holds both limits just inside and just past, a ratio of half and of twice the run's, and
each failing output above on written logs. It runs the deck on a stub of bmref whose outputs carry 0.99 µA or
1.01 µA at 3.3 V or at 3.0 V: the two at 0.99 µA are left out with their notes, and the two at 1.01 µA are measured.
A stub with a bias net held at −0.5 V prints the false note and no figure. Both guard blocks of the deck are
compared with dc.sp's. Two whole runs change the deck: a step to 2.7 V doubles the change and fails the comparison
with the current passing, and R of 10.25 kΩ fails the current with the comparison passing.

### Sign-off

signoff/bmref.toml declares the deck as bench baseline for the stretch row baseline of bmref.limits.toml. The deck
instantiates bmref, a cell of the configuration, so signoff measures the row with it at every corner, as the runs
above did. The row's reason covers the supply that the deck sets itself rather than from {vdd}. No row names
bmref_dii_pct, which is printed for the comparison alone.

## Not run

1. A resistor with the kit's spread and temperature coefficient: R is ideal.
2. bmref's layout, which does not exist yet: the corner figures are the schematic's.
