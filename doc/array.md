# Array engine

`dm::array` in lib/array.tcl turns a unit order per row, from lib/pattern.tcl, and a net map into a plan: leaf
instances, wires, vias, pins, guard ring and boundary, in Magic internal units of 0.005 µm. lib/magic.tcl draws the
plan and lib/views.tcl writes the SPICE, LEF and symbol views from the same plan. Every primitive is a recipe over
this engine, so the engine is the one place that decides geometry.

## Floor plan

Across a cell, from the prBoundary's lower-left corner, in tracks of 0.46 µm:

| part | tracks |
|---|---|
| halo | 2 beside a p-tap ring, 1 beside an n-tap ring |
| guard ring | 1 |
| gap | 1 |
| spines, one per net | only with 2 rows or more |
| gap | 1 |
| units | 11 each |
| gap to the pin line | 1 |
| pin line | 1 |
| gap, ring and halo | as on the other side |

Every row of units has a channel above it with one met2 bus per net on its own track. The ports come first,
then inner nets such as series-string joints, and the ring net, which is also the dummies' net, runs on top next
to the tap strip of the row above. Each unit's source, gate and drain rise on met1 stubs to a via1 on its net's
bus. Vertical met1 spines join one net's buses across channels, and the ring net's bus ends on the ring itself.
Pins are met2 squares on the top channel's buses, centred on the pin line.

## Tap strips

Under every row but the lowest lies a strip of the ring's tap, strapped on li1 with one licon a track and tied at
both ends by met1 to the ring net's bus below. It keeps every diffusion within the latch-up distance of 15 µm
(LU.2, LU.3) of a tap. The strips do not touch the ring.

## Series devices

A device of p/s units is p strings of s series units. Its k-th placed unit is unit k mod s of string k / s. The
first unit of a string takes the drain net, the last takes the source net, and neighbours meet on a joint net.

## Resistor units

A resistor array (unit kind res, doc/resarray.md) places dm_runit on a footprint of 4 by 27 tracks. Its two heads
face down and up, so every row has a channel below it as well as above it, and each net gets a spine whenever there
is more than one channel. The lower head's stub stands one track left of the head and the upper head's one track
right, each joined to its pad by a met1 jog. Dummy resistors tie both heads to the ring net. There are no tap
strips, since the array holds no diffusion.
