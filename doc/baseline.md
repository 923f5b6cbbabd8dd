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
12 %. benches/baseline.sp builds the same circuit from the library's unit:

| element | value |
|---|---|
| VDD | 3.3 V, then 3.0 V, set by the bench |
| R | 20.5 kΩ, ideal |
| diode | 10 units of sky130_fd_pr__nfet_g5v0d10v5, W = 4 µm and L = 4 µm each, in parallel: W/L = 10 |

Ten units make the documents' W/L of 10. R is (3.3 V − Vgs) / 100 µA at the diode's operating point at tt, 27 °C,
rounded to three figures as the documents round 25.8 kΩ. The bench prints i33_ua and vgs_v at 3.3 V, i30_ua at
3.0 V, and dii_pct = 100 · (I(3.3 V) − I(3.0 V)) / I(3.3 V).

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

Run: `taskset -c 2-7 tclsh sizing/baseline_hand.tcl` at commit d326dcd, PDK_ROOT=/opt/pdk, ngspice-45, one thread;
logs in build/run/baseline-hand/.

Vgs lies 0.53 V above the documents' 0.72 V, because the thick-oxide device's Vth is about 0.80 V
(doc/unit-study.md) against their 0.45 V. R then carries 2.05 V rather than 2.58 V, and the same 0.3 V step is a
larger share of it. The documents' 88 µA, (3.0 V − 0.72 V) / 25.8 kΩ, holds Vgs fixed and is the hand formula
itself. In the simulation Vgs falls with the current, by 0.3 V · (1 − 0.893) = 32 mV, and takes that much of the
step off R, so the simulated change lies below the hand figure.

### Comparison with the hand figure

sizing/baseline_hand.tcl runs the deck with ngspice at tt, 27 °C, in its own folder under build/run/, and adds the
kit's models and the temperature below the deck's title line. It exits 1 unless both checks pass:

| check | limit | reason |
|---|---|---|
| current | I(3.3 V) within 100 µA ± 1 % | R is sized for 100 µA at this corner |
| change | simulated / hand within 0.75 to 1.00, inclusive | see below |

With an ideal R the ratio is exactly 1 − ΔVgs / ΔVDD, and ΔVgs ≈ ΔI / gm, so the ratio is close to gm·R / (1 +
gm·R). It cannot exceed 1 while Vgs falls with the current. The lower limit of 0.75 admits a diode whose slope 1/gm
is up to a third of R, and the run's 0.893 lies well inside. A change off by a factor of 2 either way (0.45 or
1.79) fails.

The script also fails when dii_pct disagrees with the printed currents by more than 10⁻⁴ % points, when the current
at 3.3 V is not positive, when Vgs is not below 3.0 V, and when the deck carries a .lib, .include or .temp line of
its own. The deck's output is read by sizing/figures.tcl: a missing, doubled or garbled figure, any line it cannot
account for, a line on stderr and a non-zero exit each fail the run.

tests/baseline_hand.test holds both limits just inside and just past, a ratio of half and of twice the run's, and
each failing output above on written logs. Two whole runs change the deck: a step to 2.7 V doubles the change and
fails the comparison with the current passing, and R of 10.25 kΩ fails the current with the comparison passing.

### Sign-off

signoff/bmref.toml declares the deck as bench baseline for the stretch row baseline of bmref.limits.toml, and
signoff leaves the row unmeasured with the note "bench baseline instantiates none of the cells bmref". signoff runs
a deck only when it instantiates a cell of its configuration, and a row whose corners differ in VDD needs the deck
to use {vdd} unless the row gives a reason. This deck holds only kit devices, and its supply is its own 3.3 V and
3.0 V at every corner, because the figure is defined by that step. The row stands in the locked limits file without
a reason, so the figure is compared at tt by sizing/baseline_hand.tcl alone, which `make test` runs through
tests/baseline_hand.test. Run: `taskset -c 2-7 signoff run signoff/bmref.toml` at commit d326dcd, SIGNOFF OPEN, and
`signoff sim signoff/bmref.toml baseline`, which stops with SIGNOFF ERROR and the same reason.

## Not run

1. The baseline at corners other than tt, 27 °C.
2. A resistor with the kit's spread and temperature coefficient: R is ideal.
