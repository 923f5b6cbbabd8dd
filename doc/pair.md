# Abutted pairs

`dm::pair` in lib/pair.tcl places two case cells at 0 tracks from each other, side by side or stacked, as one
case cell. It draws nothing new: the pair exists so that signoff's DRC judges the outline rules of every
polarity pairing (n beside p, p beside p, n beside n, n under p).

## Ports

| port | role |
|---|---|
| A_PORT | every port of the first cell, prefixed |
| B_PORT | every port of the second cell, prefixed |
| AB_NET | for two cells of one polarity, their joined ring net, which replaces A_NET and B_NET |

Two cells of one polarity share their body. Two p-tap rings tie one substrate, and two n-wells at 0 tracks
merge, so their ring nets are one port. Its LEF pin has a port on each cell's pin square, and the symbol listing
gives it one pin, at the first cell's square.

## Arguments

| argument | meaning |
|---|---|
| -a, -b | case names from tests/cases/cases.tcl |
| -side right or top | B to the right of A, or B on top of A |
