# Start-up study of bmref

bmref starts through two pfet units, one from VBP and one from VCP to VSSU, each in a guard ring that ties its
n-well to its source (block/bmref.spice, instances XSUA and XSUB of the library case dm_ring_p_plain_pfet_netS).

| instance | source and n-well | gate | drain | conducts while |
|---|---|---|---|---|
| XSUA | VBP | VCN | VSSU | VBP lies a threshold above VCN |
| XSUB | VCP | VB | VSSU | VCP lies a threshold above VB |

In the zero-current state VBP and VCP sit near VDD and VCN and VB near VSS, so both units pull the PMOS mirror's
gate and its cascode bias down and the loop starts. Once the core runs, VBP − VCN is at most 0.30 V and VCP − VB
at most 0.51 V (both at ff_hot_rhigh, tt operating points of all 21 corners), well under the units' threshold,
and the start-up's current is its leakage. The design holds no state of its own: whenever the core's bias falls
back toward the zero state, the units conduct again. So it needs no re-arm after a supply dip, and it has no memory
node that a leak could upset.

Each unit's n-well sits on its own source. With the n-wells on VDD, the sources lie more than a volt under their
well while the core is still off at the cold corners, the body effect raises the threshold, and the core takes up
to 88 µs to start at sf_cold_rhigh (candidate well_vdd below). Tied to its source, each unit is strong enough at
every corner. The VBP unit's n-well on VBP costs psrr at 10 kHz (see Effects on the other rows).

## Rules

1. The start-up branch is every injector, detector and bleed device of the start-up circuit.
2. All static current of the start-up branch returns through the port VSSU. Row 6b measures it there.
3. No device of the start-up branch sources current from VDD into a core node (VBN, VBP or a cascode bias).
   An injector sinks current from a core node, for example VBP, into VSSU.
4. The start-up circuit takes at most 3 300 µm² of drawn cells, about 40 units at the density of the block's
   arrays.
5. Once the start-up turns off, no stable state other than the intended one survives, at every corner: shown by a
   transient from all nodes at 0 V and by a DC sweep of a forced injection current (the loop's return curve).

Rules 1 to 3 come from the second design review (issue 6, case 1): an injector from VDD into VBN returns its
leak through the core diode to VSS, so VSSU would not see it and row 6b would pass at ten times its limit. The
units' n-wells are tied to VBP and VCP, so their well-to-substrate leakage returns through VSS, not VSSU. The
schematic models no well junction, so that leakage is not in the figures below.

## Candidates

| candidate | file | devices | units | footprint (µm²) | at 85 µm² a unit (µm²) |
|---|---|---|---|---|---|
| window, chosen | sizing/startup/window.spice | XSUA and XSUB above | 2 | 168 drawn, two cells of 83.8 µm² | |
| conventional | sizing/startup/pullup.spice | a pull-up of 32 pfet units in series, gates on VSS, always on, holding X high; a release nfet (gate VBN) from X to VSSU; nfet injectors with gate X from VBP and VCP to VSSU | 35 | 896 | 2 975 |
| latch | sizing/startup/latch.spice | the review's probe: nfet injectors with gate X, a release nfet (gate VBN), a keeper of 8 pfet units in series with gates G, an inverter from X to G, 8 pfet units as a capacitor from VDD to X and 8 nfet units from VSSU to G | 29 | 742 | 2 465 |

The footprint is the units at 25.6 µm² each (11 by 11 tracks, tech/grid.tcl). The last column uses the density of
the block's drawn arrays. All three fit the 3 300 µm² of rule 4.

## The chosen start-up at every corner

Each run is benches/startup.sp on the block schematic with the corner's models. The ramp runs go from every node at
0 V. The run from 0 V with VDD up starts with VDD at its corner value and every other node at 0 V, and its t90
counts from 2 µs. isu is the largest of the three runs. The working current is the state that the return curve
finds with the start-up in place, and the release is described below.

| corner | t90, 10 µs ramp (µs) | t90, 1 ms ramp (µs) | t90 from 0 V with VDD up (µs) | isu (nA) | working current (µA) | release (µA) |
|---|---|---|---|---|---|---|
| tt | 0.00 | 0.00 | 0.00 | 0.004 | 9.802 | 1.3335 |
| tt_cold_rlow | 5.16 | 0.00 | 2.19 | 0.003 | 8.973 | 0.0562 |
| tt_cold_rhigh | 5.22 | 0.00 | 2.27 | 0.003 | 5.230 | 0.0562 |
| tt_hot_rlow | 0.00 | 0.00 | 0.00 | 0.004 | 21.816 | 5.6234 |
| tt_hot_rhigh | 0.00 | 0.00 | 0.00 | 0.093 | 11.877 | 5.6234 |
| ss_cold_rlow | 9.87 | 0.00 | 5.71 | 0.003 | 9.092 | 0.0316 |
| ss_cold_rhigh | 9.95 | 0.00 | 5.79 | 0.003 | 5.284 | 0.0316 |
| ss_hot_rlow | 0.00 | 0.00 | 0.00 | 0.003 | 22.255 | 4.217 |
| ss_hot_rhigh | 0.00 | 0.00 | 0.00 | 0.013 | 12.081 | 4.217 |
| ff_cold_rlow | 2.68 | 0.00 | 0.40 | 0.003 | 8.859 | 0.1334 |
| ff_cold_rhigh | 2.74 | 0.00 | 0.47 | 0.003 | 5.177 | 0.1334 |
| ff_hot_rlow | 0.00 | 0.00 | 0.00 | 0.004 | 21.392 | 5.6234 |
| ff_hot_rhigh | 0.00 | 0.00 | 0.00 | 0.810 | 11.680 | 7.4989 |
| sf_cold_rlow | 11.28 | 0.00 | 7.17 | 0.003 | 8.971 | 0.0316 |
| sf_cold_rhigh | 11.34 | 0.00 | 7.24 | 0.003 | 5.230 | 0.0316 |
| sf_hot_rlow | 0.00 | 0.00 | 0.00 | 0.003 | 21.657 | 4.217 |
| sf_hot_rhigh | 0.00 | 0.00 | 0.00 | 0.018 | 11.805 | 4.217 |
| fs_cold_rlow | 2.40 | 0.00 | 0.13 | 0.003 | 8.980 | 0.1334 |
| fs_cold_rhigh | 2.46 | 0.00 | 0.20 | 0.003 | 5.231 | 0.1334 |
| fs_hot_rlow | 0.00 | 0.00 | 0.00 | 0.004 | 21.981 | 5.6234 |
| fs_hot_rhigh | 0.00 | 0.00 | 0.00 | 0.553 | 11.951 | 7.4989 |

t90 is at most 11.34 µs (sf_cold_rhigh, 10 µs ramp) against row 6's 20 µs, and every 1 ms ramp reaches 90 %
before the ramp ends. isu is at most 0.81 nA (ff_hot_rhigh) against 100 nA: the VCP unit's subthreshold current
with VCP − VB at 0.51 V at 125 °C. It is 0.55 nA at fs_hot_rhigh and under 0.1 nA at every other corner.

## Candidates against each other

| candidate | worst t90, 10 µs (µs) | worst t90, 1 ms (µs) | runs over 20 µs | isu settled (nA) |
|---|---|---|---|---|
| window, chosen | 11.34 | 0 | 0 of 42 | 0.0027 to 0.81 |
| well_vdd | 87.67 | 1 200 | 10 of 42 | 0.0060 to 0.0073 |
| vbp_well_vdd | 51.70 | 1 200 | 9 of 42 | 0.0040 to 160 |
| conventional | 0 | 0 | 0 of 42 | 1 780 to 2 252 |
| latch | 1 200 | 1 200 | 38 of 42, 4 without a figure | 0.0089 to 0.042 |

- The conventional start-up starts at every corner, and its always-on pull-up carries 1.78 to 2.25 µA through VSSU
  once settled, 18 to 23 times row 6b's limit. A pull-up long enough to meet 100 nA at ff_hot_rhigh would not fit
  the area. Its figures at each corner are in the table below.
- The latch's reference operating point could not be found: the solver fails every direct route and falls back to
  a transient operating point, which ends in the zero state, so the bench prints 1 200 µs at 38 runs and no figure
  at 4 (fs_hot). A copy of its tt run with a print of the waveform added, run once outside the study, ends the
  10 µs ramp at 9.806 µA. The latch was not pursued because it keeps its released state beside a dead core after a
  supply dip (review finding R22), and because the review found its preset current at the 1 ms ramp to be about
  1 nA.
- well_vdd is the chosen design with both n-wells on VDD, and vbp_well_vdd with only the VBP unit's n-well on VDD.
  Both miss row 6 at the cold corners. vbp_well_vdd ends the 1 ms ramp at fs_cold_rhigh in a false state
  (startup_false, 160 nA through VSSU), and well_vdd the 1 ms ramp at ss_cold_rlow. The bench prints 1 200 µs for
  both.

The conventional start-up at each corner, with t90 at 0 µs after both ramps everywhere:

| corner | isu settled (nA) | release (µA) |
|---|---|---|
| tt | 2083 | 4.22 |
| tt_cold_rlow | 1971 | 4.22 |
| tt_cold_rhigh | 1971 | 4.22 |
| tt_hot_rlow | 2107 | 5.62 |
| tt_hot_rhigh | 2107 | 5.62 |
| ss_cold_rlow | 1847 | 4.22 |
| ss_cold_rhigh | 1847 | 4.22 |
| ss_hot_rlow | 2008 | 4.22 |
| ss_hot_rhigh | 2008 | 4.22 |
| ff_cold_rlow | 2101 | 4.22 |
| ff_cold_rhigh | 2100 | 4.22 |
| ff_hot_rlow | 2210 | 5.62 |
| ff_hot_rhigh | 2210 | 5.62 |
| sf_cold_rlow | 1780 | 4.22 |
| sf_cold_rhigh | 1780 | 4.22 |
| sf_hot_rlow | 1968 | 4.22 |
| sf_hot_rhigh | 1968 | 4.22 |
| fs_cold_rlow | 2174 | 5.62 |
| fs_cold_rhigh | 2174 | 4.22 |
| fs_hot_rlow | 2252 | 5.62 |
| fs_hot_rhigh | 2252 | 5.62 |

## Return curve

benches/startup_return.sp breaks the loop at M1: the PMOS mirror's output for M1 is held at the voltage of VBN by a
controlled source that reads the current it returns, while a forced current alone feeds M1. A DC state of the closed
loop is a point where the returned current equals the forced one. The forced current runs from 1 nA to 316 µA,
eight points a decade, each its own operating point behind the false-solution guard.

With no start-up, every corner has one crossing, stable, at its working current (9.802 µA at tt, 5.177 µA at
ff_cold_rhigh, 22.255 µA at ss_hot_rlow, each within 0.3 % of the dc bench). Below it the returned current is 3.8 to
4.0 times the forced one at 1 nA, so the zero state is held only by the currents of leakage, as "Current mirrors and
reference sources" (part 2, supply-insensitive references) notes for the unstable point. No curve crosses again up
to 316 µA: the 183.5 µA point that one operating point found at 3.57 V and ss_hot_rlow is no DC state of the loop,
and the ss_hot_rlow curve at 3.6 V has none near it.

The release is the least forced current from which, up to the working current, the start-up draws less than 1 % of
the forced current above its settled value. It lies between 0.03 µA (ss and sf, cold) and 7.5 µA (ff and fs, hot,
resistors high, where the working current is 11.68 µA), one point of the eight-a-decade grid. At the lowest working
current, 5.18 µA at ff_cold_rhigh, it releases at 0.13 µA. A release early in the rise does not strand the core,
because the units conduct again as soon as the bias falls back, and the return ratio of 3.8 or more carries the
core up by itself. The conventional start-up releases its injectors at 4.2 to 5.6 µA, and its pull-up stays on.

## Leakage on memory nodes

The chosen start-up has no node of its own: XSUA and XSUB sit on the core's nets and VSSU. There is no latch node
to preset, so no leak can leave it released beside a dead core. For the conventional start-up a 1 GΩ leak from X to
VSSU or to VDD changes nothing: it starts at every corner after the 1 ms ramp with the same isu to 0.2 %.

## Supply dips

The dips run at the five cold corners with high resistance, where the working current is least. VDD ramps up over
10 µs, holds 200 µs, falls over 10 µs, holds at the dip level, and returns over 10 µs or 1 ms. t90 counts from the
end of the return. The kick column is the block with no start-up, started once by two ideal current sources that
pull 5 µA from VBP and VCP from 20 µs to 60 µs, so that it runs before the dip.

| corner | dip | window, back in 10 µs | window, back in 1 ms | kick, back in 10 µs | kick, back in 1 ms |
|---|---|---|---|---|---|
| tt_cold_rhigh | 0 V for 1 ms | 5.93 | 0.00 | 1200.00 | 1200.00 |
| tt_cold_rhigh | 0.5 V for 1 ms | 7.17 | 0.00 | 1200.00 | 1200.00 |
| tt_cold_rhigh | 0.8 V for 5 ms | 6.89 | 0.00 | 1200.00 | 0.00 |
| ss_cold_rhigh | 0 V for 1 ms | 11.61 | 0.00 | 1200.00 | 1200.00 |
| ss_cold_rhigh | 0.5 V for 1 ms | 14.93 | 0.00 | 1200.00 | 1200.00 |
| ss_cold_rhigh | 0.8 V for 5 ms | 15.53 | 0.00 | 1200.00 | 0.00 |
| ff_cold_rhigh | 0 V for 1 ms | 3.01 | 0.00 | 1200.00 | 1200.00 |
| ff_cold_rhigh | 0.5 V for 1 ms | 3.56 | 0.00 | 1200.00 | 1200.00 |
| ff_cold_rhigh | 0.8 V for 5 ms | 2.71 | 0.00 | 78.45 | 0.00 |
| sf_cold_rhigh | 0 V for 1 ms | 12.53 | 0.00 | 1200.00 | 1200.00 |
| sf_cold_rhigh | 0.5 V for 1 ms | 15.62 | 0.00 | 1200.00 | 1200.00 |
| sf_cold_rhigh | 0.8 V for 5 ms | 16.55 | 0.00 | 1200.00 | 1200.00 |
| fs_cold_rhigh | 0 V for 1 ms | 2.76 | 0.00 | 1200.00 | 1200.00 |
| fs_cold_rhigh | 0.5 V for 1 ms | 3.34 | 0.00 | 1200.00 | 1200.00 |
| fs_cold_rhigh | 0.8 V for 5 ms | 1.48 | 0.00 | 24.20 | 0.00 |

The chosen start-up recovers from every dip, at most 16.55 µs after a 10 µs return. Without it the core stays dead
after 24 of the 30 dips, every dip to 0 V and 0.5 V among them (review finding R22). It recovers by itself from the
0.8 V dip at four corners after the 1 ms return, and at two after the 10 µs return, 24 µs and 78 µs late.

## Mismatch

20 samples with the kit's mismatch, seeds 1 to 20, of both ramps at ss_cold_rhigh and fs_cold_rhigh:

| corner | t90, 10 µs ramp (µs) | t90, 1 ms ramp (µs) | isu (nA) |
|---|---|---|---|
| ss_cold_rhigh | 8.05 to 12.16 | 0 | at most 0.0031 |
| fs_cold_rhigh | 2.01 to 2.95 | 0 | at most 0.0033 |

## Effects on the other rows

The VBP unit's n-well on VBP puts its drain junction between VBP and VSSU. VBP must follow VDD for the PMOS mirror
to reject the supply, and that capacitance lowers psrr at 10 kHz at tt from 52.49 dB (no start-up) to 50.28 dB.
With the n-well on VDD it reads 52.39 dB, but that variant misses row 6 (Candidates). psrr is a stretch row and has
no limit. The 10 Hz figure stays 53.61 dB. Rows 1 to 5 keep their worst figures (doc/bmref-schematic.md).

## The start-up fault

startup_drain_open (tests/faults/startup_drain_open.patch) opens the drain net of both units from VSSU. Row 6 then
prints 1 200 µs at every corner after the 10 µs ramp, and after the 1 ms ramp at tt, at every cold corner and at
ss_hot. After the 1 ms ramp the other hot corners start late, 63 µs to 134 µs after the ramp, and ff_hot in time:
the two units in series through their joined drains pull VBP and VCP toward each other, which is enough at
125 °C over a slow ramp.

## Runs

Every figure on this page comes from `tclsh sizing/startup_study.tcl` at commit 139d7a2 (5 min 18 s on 8 cores,
six ngspice runs at once, 479 runs), which writes build/run/startup-study/summary.txt, except the fault's, which
come from `signoff run signoff/bmref.toml` at commit d1c6701. The study reads the corners from
signoff/bmref.limits.toml and the cells from signoff/bmref.toml, and writes each candidate's block into its run
folder. `-cases` picks some of ramp, zero, leak, dip, return, psrr and mc, and `-rerun no` summarises the runs
already in place.

## Limits of use

- The start-up's current is its units' leakage. Their n-wells on VBP and VCP leak to the substrate, which is VSS,
  not VSSU. The schematic carries no well junction, so neither the bench nor this page measures it.
- Every figure is the schematic's. The layout adds each unit's n-well capacitance on VBP and VCP.
