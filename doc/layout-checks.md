# Layout checks

`$PYTHON_EXE checks/layout.py CELL.gds ...` measures six invariants of a generated cell from its layers alone, with
klayout.db. The layer numbers are read by name from the kit's sky130A.lyp at run time and the grid numbers from
tech/grid.tcl. Devices are extracted from diffusion, tap, n-well, implants, thick oxide, poly and the resistor
layers, and nets are traced through contacts and metal to the met2 pin labels. Units merge into devices, and
devices into partner groups, by the partner rule of lib/pattern.tcl.

Devices whose gates each drive only that device are partners where they share a source net, as the two input
devices of a differential pair do. A device with one end on its own body net has its source there, and either end
of any other device may be its source. A tail device, whose drain is the pair's source net and whose source is the
ring net, is therefore no partner of the input devices.

Each invariant prints its measured value on one line, then `PASS name` or `FAIL name: reason`. The last line of a
cell is `layout: CELL PASS` or `layout: CELL FAIL (names)`. The run exits non-zero on any failure.

## Invariants

| invariant | measured | fails when |
|---|---|---|
| centroid | each device's gate-area centroid, or body-area centroid of a resistor, against its partners' | two partners differ by more than one grid step (5 nm) in x or y |
| dummies | dummy units at each end of every row | an end holds fewer than the cell name's _dN |
| orientation | each gate's channel direction, each resistor body's current direction, and the unit footprints of each row | a gate or body differs from the others of its kind, or a row's extracted gates or bodies differ in number from its footprints |
| ring | the tap loop, its li1 and met1 straps, and its tie to the pin | a loop is open or has more than one hole, a unit lies outside it, or an edge of the ring lacks its own tap contact or mcon on the way to the pin |
| pin_grid | each pin's centre from the boundary's lower-left corner | it is one grid step or more off a track crossing, or outside the boundary |
| pitch | each unit's and dummy's gate-box centre against its row's pitch and baseline | it is more than 1 nm off |

The ring tie is traced a second time through contacts and metal only. Tap, substrate and n-well join nothing
in that trace, so a ring without contacts of its own fails even where the substrate reaches a tap strip that
has them. Each of the four straight edges of the ring needs at least one tap contact and one mcon.

The pitch of a row is its unit's footprint across the row in tech/grid.tcl: 11 tracks for a MOS unit
(unit_tracks) and 4 tracks for a resistor unit (res_tracks_x). The columns are shared by every row of one ring. A
gap inside a row fails, because no generator draws one.

A lone unit's pitch cannot be judged, because its row has no second unit. A moved lone cell is caught through its
pins instead. The ring cell repeats the cell's pins in place, so the merged pin shape moves by half the move and
pin_grid fails from a move of 10 nm. A move by whole tracks keeps every pin on a track and is not caught.

A resistor's orientation is the direction of the current in its body, across the edges where the body meets its
two contact heads. It is printed like a gate's: 90 degrees for a body whose heads lie above and below it.
Resistor units in series merge by their inner nets, and parallel strings merge into one resistor by their two end
nets.

The orientation check also counts the units of each row from the gate and body layers alone. A row is the gate or
body polygons of one ring whose heights overlap. Each polygon holds its width in unit pitches, rounded up, which is
one footprint for a unit's own gate or body and N for the gates or bodies of N neighbouring units merged into one
polygon. A row whose extracted gates or bodies differ in number from its footprints cannot be decided, because the
missing ones were never judged. A long resistor unit turned in place lays its body across its neighbours' bodies,
and a merged body with more than two heads gives no resistor at all. Two bodies in one footprint each hold a
footprint of their own here, and the pitch check refuses them.

## Errors

A missing or unreadable GDS, a cell with no devices, no prBoundary in the top cell, a layer missing from the
.lyp, a pin label with no pin shape, or a crash prints `ERROR reason` and fails the cell. A check that cannot
decide fails.
