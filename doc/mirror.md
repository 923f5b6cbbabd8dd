# Ratioed mirror

`dm::mirror` in lib/mirror.tcl draws a ratioed current mirror of unit transistors in one matched array inside
its guard ring. Device 0 is the diode-connected reference and every device shares its gate. An n mirror sinks
to S, and a p mirror sources from S, which the user ties to VDD.

## Ports

| port | role |
|---|---|
| D0 | reference drain, and the gate of every device |
| D1 to Dk | output drains, in the order of -ratio |
| S | sources of every device |
| S0 to Sk | with -split_source 1, the source of each device on its own pin in place of S |
| B | body and guard-ring net |

## Arguments

| argument | meaning |
|---|---|
| -polarity n or p | nfet_g5v0d10v5 in a p-tap ring, or pfet_g5v0d10v5 in an n-tap ring |
| -ratio | units of each device, reference first; p/s is p parallel strings of s series units |
| -order cc or id | common-centroid or interdigitated |
| -dummies N | dummy units at each end of every row, N of 1 or more |
| -rows R | optional row count |
| -split_source 1 | each device gets its own source, as the beta-multiplier core pair needs for Rs |

A device of p/s units has the W/L of a unit over s in its drawing, for example 1/4 for a quarter of the unit's W/L.
A string of series units carries less than that share of a unit's current in the kit's models, so a ratio between
devices of different series counts is not the units' ratio and is set by simulation.
