# Leaf cells

Drawn in Magic's .mag text, by the project, on nfet_g5v0d10v5, pfet_g5v0d10v5 and res_xhigh_po only.
Units are Magic internal units of 0.005 um (magscale 1 2). Nothing is copied or generated from the kit's layouts
or device generator. The p cells are the n drawings with p layers, inside an n-well.

| cell | content |
|---|---|
| dm_nunit, dm_punit | one MV transistor, W = 4 um, L = 4 um (doc/unit-study.md), own diffusion, source and drain contacts on both sides, each under a met1 strip with eleven mcons besides the one at its top, gate contact above; source, gate and drain reach met1 at the cell's top edge; footprint 11 by 11 tracks (5.06 um) |
| dm_ndummy, dm_pdummy | the unit with source, gate and drain joined on met1 |
| dm_runit | one res_xhigh_po unit, w = 1.41 um, drawn body 7.05 um (the kit's extraction gives l = 7.21 um), contact heads of 2.16 um at both ends, met1 pads beyond them |
| dm_ptap_corner, dm_ptap_edge_h, dm_ptap_edge_v | p-tap guard-ring pieces, one track square: tap, li1 and met1; edges carry one licon and one mcon, corners none |
| dm_ntap_corner, dm_ntap_edge_h, dm_ntap_edge_v | the same as n-tap pieces in n-well |
| dm_plain_nfet, dm_plain_pfet | plain cells for the guard-ring cases: one unit with source, gate and drain on met2 pins; subcircuit in the .spice beside it |
| dm_plain_res | plain cell for the guard-ring case: one dm_runit with its ends on met2 pins A and B, and a met2 pin SUB for the substrate |

The met1 strips over the source and drain contacts were added when bmref was first extracted whole. With li1 alone
between a contact strip and its one mcon, Magic's extraction gave each unit's source some 430 ohms, and M1's source
stood 1.47 mV above Rs's bottom end at ss_hot_rlow (doc/bmref-layout.md).
