# bmref layout

block/bmref.tcl draws bmref whole in Magic from the library's case cells that block/bmref.spice names, each in its
own guard ring, and wires them on met2 and met3 along the 0.46 µm tracks. `make` runs it and writes
build/gds/bmref.gds and the block's LEF, build/views/lef/bmref.lef, which `make views` copies into views/lef/. The
script reads the instances and their nets from block/bmref.spice, so the layout cannot wire a net that the
schematic does not have, and LVS compares the two device by device.

## Floor plan

The block is 159.62 µm by 132.02 µm (347 by 287 tracks), 21 073 µm² by signoff's area figure, with an aspect ratio
of 1.21. The cells are laid in three rows. The sinks and the start-up lie in the lowest row, the PMOS cascode mirror
and the core column (the core pair under Rs) in the middle row, and M2's cascode on top. A channel of met2 lines
runs between each pair of rows. The places are the cells' lower-left corners. A cell turned upside down has its pins
near its lower edge, facing the nearer channel.

| instance | cell | size (µm) | area (µm²) | place (µm) | orientation |
|---|---|---|---|---|---|
| XSINK | dm_cascode_n_6x6x6x6x6x6_vb2s2_cc_r4_d2 | 128.80 × 56.58 | 7 288 | (0, 0) | as drawn |
| XSUA | dm_ring_p_plain_pfet_netS | 8.28 × 10.12 | 84 | (138.00, 32.20) | as drawn |
| XSUB | dm_ring_p_plain_pfet_netS | 8.28 × 10.12 | 84 | (138.00, 44.62) | as drawn |
| XPCAS | dm_cascode_p_6x6x6x6x6_vb2s2_cc_r4_d1 | 101.66 × 51.98 | 5 284 | (0, 62.56) | as drawn |
| XCORE | dm_mirror_n_2x8_cc_r2_d1_ss | 42.32 × 18.86 | 798 | (110.86, 62.56) | as drawn |
| XRS | dm_resarray_1s2x1s4x1s8_id_r1_d1 | 42.32 × 33.12 | 1 402 | (110.86, 81.42) | upside down |
| XNCAS | dm_mirror_n_1s5x8_id_r1_d1_ss | 80.50 × 12.88 | 1 037 | (0, 119.14) | upside down |

The cells take 15 976 µm², so the wiring between them, with the fan-out columns, the channels and the unused
corners, takes 5 097 µm², and the utilisation is 75.8 %. Against review finding R25, the cells as first drawn for
the schematic took 15 130 µm² in strips up to 225 µm wide. The sinks and the PMOS mirror now have four rows each
and Rs one row (cases dm_cascode_n_6x6x6x6x6x6_vb2s2_cc_r4_d2, dm_cascode_p_6x6x6x6x6_vb2s2_cc_r4_d1 and
dm_resarray_1s2x1s4x1s8_id_r1_d1, the same units as before). M2's cascode keeps its one row, since its 13 units
fill no other row count, and its 80.5 µm set the top row. The stretch row's 20 000 µm² is not met. The cells
alone take 80 % of it, and the fan-out columns beside the cells' pin sides and the two channels take the rest.

## Wiring

Each cell's pins leave to its right on met2 stubs, one track apart, into a fan-out column where each net has a met3
vertical on alternate tracks (review finding R30). The verticals join the channel lines through via2, and the block's
pins are the verticals' ends at the block's edge.

| column | x (µm) | beside | nets |
|---|---|---|---|
| A | 130.18 to 137.08 | XSINK | VSS (1.38 µm wide), IOUT1 to IOUT4, VIN, VB, VCP |
| E | 147.20 to 150.88 | XSUA, XSUB | VBP, VCN, VSSU, VCP, VB |
| C | 103.04 to 109.02 | XPCAS | VDD (1.38 µm wide), VBP, VCP, VBN, VCN, VIN, VB |
| B | 154.10 to 158.70 | XCORE, XRS | NRS, VSS (0.69 µm wide), the kelvin wire, VBN, ND2 |
| D | 81.42 to 84.64 | XNCAS | VSS (0.92 µm wide), ND2, VBP, VCN |

The lower channel carries VSS (2 µm wide), VIN, VB, VCP, VBP and VCN, the upper one VSS (2 µm wide), VBN, ND2, VCN
and VBP. The four outputs leave the sinks on adjacent stubs and run down adjacent verticals of the same width to the
lower edge, so their routes differ by two tracks of stub and one track of vertical from one output to the next. The
sinks' gate nets VIN and VB leave the same way and reach the PMOS mirror on single channel lines.

M1's source (XCORE's S0) and Rs's three bottom ends (XRS's R1B, R2B and R3B) share a met2 wire of 0.28 µm that
carries no other current and meets VSS by one via2 at M1's end (review finding R27). Rs's current along that wire
raises Rs's bottom ends by about as much as M1's current raises M1's sources inside the core cell. XRS is turned
upside down so that its pins face XCORE's, and NRS stays within column B.

The start-up cells, whose n-wells lie on VBP and VCP, stand 5 tracks apart and 20 tracks from the PMOS mirror's
n-well (review finding R28).

## Pins

| pin | edge | x (µm) | layer | carries |
|---|---|---|---|---|
| VSS | lower | 130.18 | met3 | ground, every static current but the start-up's |
| IOUT1 | lower | 131.56 | met3 | sink output 1 |
| IOUT2 | lower | 132.48 | met3 | sink output 2 |
| IOUT3 | lower | 133.40 | met3 | sink output 3 |
| IOUT4 | lower | 134.32 | met3 | sink output 4 |
| VSSU | lower | 149.04 | met3 | the start-up's return, tied to VSS by the user |
| VDD | upper | 103.04 | met3 | supply |

Each pin is a 0.33 µm square of met3 at the edge, centred on a track. The top cell labels VBN, VBP, VCN, VCP, VB,
VIN, NRS and ND2 on their channel lines or verticals. The start-up has no node of its own, and its units connect VBP,
VCN, VCP, VB and VSSU. The LEF gives the pins, obstructions over the whole cell on li1, met1, via, met2 and via2,
and the drawn met3 less the pins (review finding R29). signoff's lef check finds no metal outside a pin or an
obstruction.

## Supplies

The currents are those of ss_hot_rlow, the corner of the largest current, with I = 21.5 µA in each branch (the
extracted block's outputs at 1.5 V, `tclsh sizing/parasitics.tcl`). The PMOS mirror draws 6 I = 129 µA from VDD,
and VSS returns that and the four outputs' 86 µA. Sheet resistances are those of the kit's Magic technology file:
met2 0.125 Ω/sq, met3 0.047 Ω/sq, via2 3.41 Ω a cut. Each via's cuts are counted in build/gds/bmref.gds.

| path | segment | R (Ω) | current (µA) | drop (mV) |
|---|---|---|---|---|
| VSS pin to XSINK | met3 1.38 µm × 50.60 µm | 1.72 | 215 | 0.370 |
| | stub met2 0.28 µm × 3.68 µm, via2 of 3 cuts | 1.64 + 1.14 | 129 | 0.359 |
| | at XSINK's S pin | | | 0.729 |
| on to the kelvin tie | met3 1.38 µm × 7.36 µm | 0.25 | 64.5 | 0.016 |
| | via2 of 15 cuts, channel met2 2 µm × 24.84 µm, via2 of 5 cuts | 0.23 + 1.55 + 0.68 | 64.5 | 0.159 |
| | met3 0.69 µm × 20.70 µm | 1.41 | 64.5 | 0.091 |
| | met3 jog 0.33 µm × 1.38 µm, via2 of 1 cut | 0.20 + 3.41 | 43 | 0.155 |
| | at the kelvin tie | | | 0.791 |
| on to XNCAS | from the lower channel as above but for the tie, then met3 0.69 µm × 36.80 µm to the upper channel | 2.51 | 21.5 | 0.054 |
| | via2 of 5 cuts, channel met2 2 µm × 73.60 µm, via2 of 10 cuts | 0.68 + 4.60 + 0.34 | 21.5 | 0.121 |
| | met3 0.92 µm × 8.28 µm, via2 of 2 cuts, stub met2 0.28 µm × 3.22 µm | 0.42 + 1.71 + 1.44 | 21.5 | 0.077 |
| | at XNCAS's S0 pin | | | 0.888 |
| VDD pin to XPCAS | met3 1.38 µm × 22.54 µm | 0.77 | 129 | 0.099 |
| | via2 of 3 cuts, stub met2 0.28 µm × 3.22 µm | 1.14 + 1.44 | 129 | 0.332 |
| | at XPCAS's S pin | | | 0.431 |

Every cell's supply pin lies under 1 mV from the block's pin, XNCAS's with the least margin. The segment from the
lower channel to the tie carries both the core's and XNCAS's current. XSUA and XSUB draw no supply current.

The extracted operating point at ss_hot_rlow, read by hand from the deck of `tclsh sizing/parasitics.tcl` with the
device terminals printed, puts the source of XNCAS's diode string 1.6 mV above the VSS pin, M1's sources 1.6 mV,
the sinks' sources up to 10.7 mV, and the PMOS mirror's sources up to 7.6 mV under VDD. These include each cell's
own wiring, which the table leaves out. Past its pin, a cell's source current runs along met2 buses 0.28 µm wide,
and in XSINK and XPCAS along buses of some 100 µm that carry six branches. The outputs differ by up to 0.2 % at tt,
falling from IOUT1 to IOUT4 (9.535 µA to 9.515 µA), a systematic offset of a fifth of row 5's σ. The buses' drops
are a likely cause, not separated here.

## Sign-off after extraction

Run: `taskset -c 0,1 signoff run signoff/bmref.toml` at commit 117efd8, 2026-12-26. DRC on the kit's full deck,
LVS (179 devices and 7 ports match), extraction with the resistance and capacitance of the wiring, and the LEF pass.
Rows 1 to 4 and 6 are met on the extracted block. Row 5 is met at tt and missed at the three corners of least
current that its locked row samples, below. The schematic's figures beside them come from
`signoff sim signoff/bmref.toml BENCH --schematic` for each bench at the same commit's settings.

| row | limit | schematic | extracted | corner |
|---|---|---|---|---|
| 1 iout_tt | 9.5 to 10.5 µA | 9.806 µA | 9.515 µA (IOUT4), 9.535 µA (IOUT1) | tt |
| 2 supply | ≤ 3 % | 0.290 % | 0.265 % | ss_hot_rlow |
| 3 rout | ≥ 50 MΩ | 113.9 MΩ | 117.1 MΩ | ss_hot_rlow |
| 4 swing | ≤ 1 % | 0.273 % | 0.275 % | ss_hot_rlow |
| 5 mismatch | σ ≤ 1.5 % | table below | table below, missed | three cold corners of high resistance |
| 6a startup_time | ≤ 20 µs | 11.33 µs | 10.80 µs | sf_cold_rhigh, 10 µs ramp |
| 6b startup_current | ≤ 100 nA | 0.810 nA | 0.937 nA | ff_hot_rhigh |
| stretch area | ≤ 20 000 µm² | | 21 073 µm², missed | |
| stretch tempco | none | 5 259 to 5 863 ppm/°C | 5 237 to 5 835 ppm/°C | over the corners |
| stretch psrr | none | 45.3 to 51.1 dB | 35.9 to 45.1 dB | over the corners |
| baseline | none | 12.4 % to 13.6 % | 12.4 % to 13.6 % | over the corners |

Row 5 is σ of (I1 − I4) / mean(I1, I4) over the kit's mismatch with seeds 1 to 400, at the corners that the
locked row names. The extracted figures come from `taskset -c 0-5 signoff run signoff/bmref.toml` at commit
bd85d0c, whose other rows equal those above, and the schematic's from `signoff sim signoff/bmref.toml mc
--schematic --corner CORNER --samples 400` at the same commit.

| corner | schematic | extracted |
|---|---|---|
| tt | 1.060 % | 1.037 % |
| tt_cold_rhigh | 1.578 % | 1.542 %, missed |
| ss_cold_rhigh | 1.566 % | 1.530 %, missed |
| ff_cold_rhigh | 1.590 % | 1.554 %, missed |

At −40 °C, 3.0 V with high-resistance Rs the outputs carry about 5 µA, half their tt current, and the sinks' bottom
devices work at a higher gm/Id. The miss stands in signoff/pending as bmref:spec:mismatch.

Each corner's worst output, schematic / extracted. t90 after the 1 ms ramp is 0 µs at every corner on both, the
outputs passing 90 % before the ramp ends.

| corner | supply (%) | rout (MΩ) | swing (%) | t90, 10 µs ramp (µs) | isu (nA) | tempco (ppm/°C) | psrr (dB) |
|---|---|---|---|---|---|---|---|
| tt | 0.039 / 0.040 | 191.0 / 194.5 | 0.083 / 0.084 | 0.00 / 0.00 | 0.004 / 0.004 | 5544 / 5519 | 50.3 / 40.0 |
| tt_cold_rlow | 0.049 / 0.051 | 177.2 / 181.2 | 0.086 / 0.087 | 5.15 / 4.87 | 0.003 / 0.003 | 5792 / 5767 | 48.3 / 39.4 |
| tt_cold_rhigh | 0.070 / 0.073 | 240.8 / 244.2 | 0.099 / 0.100 | 5.22 / 5.00 | 0.003 / 0.003 | 5310 / 5289 | 45.8 / 36.0 |
| tt_hot_rlow | 0.239 / 0.217 | 118.1 / 121.3 | 0.246 / 0.247 | 0.00 / 0.00 | 0.004 / 0.006 | 5812 / 5784 | 47.3 / 43.7 |
| tt_hot_rhigh | 0.038 / 0.039 | 190.0 / 193.1 | 0.101 / 0.101 | 0.00 / 0.00 | 0.093 / 0.110 | 5308 / 5287 | 51.1 / 40.8 |
| ss_cold_rlow | 0.048 / 0.050 | 173.9 / 177.8 | 0.087 / 0.088 | 9.86 / 9.17 | 0.003 / 0.003 | 5837 / 5812 | 47.5 / 39.0 |
| ss_cold_rhigh | 0.068 / 0.071 | 237.0 / 240.3 | 0.100 / 0.101 | 9.93 / 9.33 | 0.003 / 0.003 | 5359 / 5337 | 45.7 / 35.9 |
| ss_hot_rlow | 0.290 / 0.265 | 113.9 / 117.1 | 0.273 / 0.275 | 0.00 / 0.00 | 0.003 / 0.005 | 5862 / 5834 | 45.3 / 42.8 |
| ss_hot_rhigh | 0.039 / 0.040 | 185.4 / 188.5 | 0.104 / 0.105 | 0.00 / 0.00 | 0.013 / 0.017 | 5357 / 5336 | 51.1 / 40.8 |
| ff_cold_rlow | 0.050 / 0.053 | 180.6 / 184.5 | 0.085 / 0.086 | 2.68 / 2.56 | 0.003 / 0.003 | 5747 / 5721 | 48.6 / 39.6 |
| ff_cold_rhigh | 0.080 / 0.084 | 244.7 / 248.0 | 0.099 / 0.099 | 2.74 / 2.63 | 0.003 / 0.003 | 5261 / 5241 | 45.9 / 36.2 |
| ff_hot_rlow | 0.193 / 0.173 | 122.3 / 125.6 | 0.223 / 0.224 | 0.00 / 0.00 | 0.004 / 0.006 | 5762 / 5734 | 48.9 / 44.3 |
| ff_hot_rhigh | 0.038 / 0.040 | 194.7 / 197.8 | 0.098 / 0.098 | 0.00 / 0.00 | 0.810 / 0.937 | 5259 / 5238 | 50.2 / 40.7 |
| sf_cold_rlow | 0.048 / 0.050 | 177.1 / 181.0 | 0.086 / 0.087 | 11.27 / 10.67 | 0.003 / 0.003 | 5743 / 5718 | 47.5 / 39.1 |
| sf_cold_rhigh | 0.068 / 0.071 | 240.7 / 244.0 | 0.100 / 0.100 | 11.33 / 10.80 | 0.003 / 0.003 | 5264 / 5243 | 45.6 / 36.0 |
| sf_hot_rlow | 0.205 / 0.184 | 118.7 / 122.0 | 0.237 / 0.238 | 0.00 / 0.00 | 0.003 / 0.005 | 5760 / 5732 | 48.1 / 43.7 |
| sf_hot_rhigh | 0.037 / 0.038 | 190.3 / 193.4 | 0.100 / 0.101 | 0.00 / 0.00 | 0.018 / 0.022 | 5262 / 5242 | 51.1 / 40.8 |
| fs_cold_rlow | 0.050 / 0.053 | 177.4 / 181.3 | 0.086 / 0.087 | 2.40 / 2.27 | 0.003 / 0.003 | 5840 / 5814 | 48.6 / 39.5 |
| fs_cold_rhigh | 0.079 / 0.084 | 241.0 / 244.3 | 0.099 / 0.100 | 2.46 / 2.36 | 0.003 / 0.003 | 5354 / 5333 | 45.9 / 36.1 |
| fs_hot_rlow | 0.279 / 0.256 | 117.4 / 120.6 | 0.256 / 0.257 | 0.00 / 0.00 | 0.004 / 0.006 | 5863 / 5835 | 46.0 / 43.4 |
| fs_hot_rhigh | 0.040 / 0.041 | 189.7 / 192.8 | 0.101 / 0.102 | 0.00 / 0.00 | 0.553 / 0.645 | 5352 / 5330 | 50.7 / 40.8 |

## Causes of the moves

Row 1 moves by 0.291 µA, nearly all of its 0.306 µA margin on the schematic, and more than a quarter of it. Its
cause was found by setting one net's wiring resistance at a time to 0.1 Ω in the extracted netlist and solving the
operating point at tt again (`tclsh sizing/parasitics.tcl` at commit 117efd8, after `signoff extract
signoff/bmref.toml`. Its decks carry no shunts, and its extracted IOUT1 reads 9.534 µA.)

| net | IOUT1 with that net's wiring at 0.1 Ω |
|---|---|
| Rs's links between its series units | +1.550 % |
| NRS | +1.042 % |
| VDD | +0.177 % |
| VBP | +0.022 % |
| VSS | +0.018 % |
| every other labelled net | under 0.01 % each |

The parts add up to +2.81 % against the whole move of +2.85 % from the extracted block back to the schematic. Rs's
own wiring, the links between its units and the wires from NRS to M2's eight sources, adds about 1.3 % to Rs, and
the current of a beta multiplier goes as 1/Rs². The sizing chose Rs of 8/7 unit as the nearest of the library's
strings to the 1.136 units that the operating points asked for, and the next smaller string is a whole unit, so the
current cannot be set back with the units at hand. Row 1 keeps 0.015 µA of margin on the worst output.

No other row moves by more than a quarter of its margin. psrr has no limit, and it falls by 2.5 dB to 10.3 dB. With
every wiring capacitor of the extracted netlist left out, the psrr deck reads 48.4 dB at tt against 40.0 dB with
them, and leaving out only the capacitance on the core's bias nets (VBN, VBP, VCN, VCP, VB, VIN, NRS, ND2) gives
the same 48.4 dB. VBP's alone is worth 3.9 dB, VBN's 2.7 dB, VCP's 1.9 dB and VCN's 1.3 dB. These runs were made
by hand on the psrr run folder of the sign-off above, with the capacitor lines of cells.spice removed. The larger
capacitance slows the core's loop, which then rejects less of a 10 kHz ripple.

## M1's source and Rs's bottom end

Review finding R27 bounds the voltage δ of M1's source above Rs's bottom end at 0.1 mV on ss_hot_rlow. sizing/
parasitics.tcl reads it from the extracted operating point as the mean of M1's two units' source nodes against the
three strings' bottom nodes, each weighted by the voltage across its bottom unit. A positive δ takes that much off
the drop that Rs must carry and raises the current by 2δ / (I·Rs).

| corner | δ (µV) | I·Rs (mV) | 2δ / (I·Rs) |
|---|---|---|---|
| tt | 31.9 | 118.1 | +0.054 % |
| ss_hot_rlow | 71.8 | 226.2 | +0.063 % |

Raising M1's sources by 1 mV in the extracted netlist moves IOUT1 by +1.586 %, where 2δ / (I·Rs) gives +1.693 %.
Two layout changes brought δ down. With li1 alone between each unit's contact strip and its one mcon, Magic gave
each source some 430 Ω, and δ read 1 469 µV at ss_hot_rlow. The unit leaves now carry met1 over the contact strips
(leaf/README.md), which left 170 µV. The remainder came from the core cell's own buses, and the kelvin wire was made
0.28 µm wide and tied at M1's end, so that Rs's current along it raises Rs's bottom ends by nearly as much.

## Layout checks

checks/placed.py copies each cell of build/gds/bmref.gds out with its placement and runs the six invariants of
checks/layout.py on it (centroid, dummies, orientation, ring, pins, pitch), and checks that each of the block's
pins touches one edge with its centre on a track. `make test` runs it. The seven cells pass, the two start-up cells
each once, and the seven pins lie 0 nm off their tracks.

## The solver on the extracted block

signoff/bmref.toml gives every simulation KLU, which runs the extracted start-up transients about six times faster
than ngspice's default solver with the same figures, and 1 TΩ from every node to ground. Without the shunts, the
swing deck at fs_hot_rlow and the supply deck in a fault's copy each had one operating point whose Newton steps
took a res_xhigh_po body far out of range. ngspice printed "out of range for ^" from the model's power term, and
signoff counts any printed error as a failed run, though the solver went on to the working state. Other routes
were tried on the same runs, and each failed elsewhere. These were straight to dynamic gmin stepping
(sf_cold_rlow), gmin stepping in ten steps (ss_hot_rlow), and a nodeset on NRS and ND2 as well (fs_hot_rlow). The
shunts cleared the swing run at fs_hot_rlow and the one at sf_cold_rlow that had gone straight to gmin stepping, and
move the swing figure at fs_hot_rlow from 0.2573 % to 0.2574 %. The fault copy's supply run, run again by hand from
its folder without them, gave no error. The hazard may come back with another layout or another corner.
