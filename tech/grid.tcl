# tech/grid.tcl: the one place for the library's grid numbers (architecture section 4).
# Every line below is `variable NAME VALUE`; checks/layout.py parses the same lines.
# Internal units are Magic's for sky130A with magscale 1 2: 1 unit = 0.005 um, the manufacturing grid.
# These numbers never change once a chip uses the library: a change is a new library.
namespace eval dm::grid {
    variable grid_um 0.005          ;# manufacturing grid, um (one grid step)
    variable units_per_um 200       ;# Magic internal units per um
    variable track 92               ;# track pitch in x and y, units (0.46 um)
    variable halo_tracks_n 2        ;# halo between a p-tap ring (n cells) and the prBoundary, tracks: 0.92 um of bare
                                    ;# substrate keeps the cell's thick-oxide area (MV tap + 0.185 um) 0.735 um from the
                                    ;# boundary, so any neighbour's thick oxide is >= 0.7 um away (hvi.2a)
    variable halo_tracks_p 1        ;# halo between an n-tap ring (p cells) and the prBoundary, tracks; the n-well (and
                                    ;# with it the thick-oxide area) runs out to the boundary, so neighbours' wells merge
    variable ring_tracks 1          ;# guard-ring width, tracks
    variable ring_gap_tracks 1      ;# gap between the ring's inner edge and the array, tracks
    variable unit_tracks 11         ;# leaf unit footprint, tracks in x and in y (5.06 um)
    variable nwell_gap_tracks 5     ;# two n-well cells stand 0 or at least this many tracks apart (nwell.8: 2.0 um)
    variable ntap_well_margin_um 0.33 ;# n-well beyond an MV n-tap (diff/tap.19)
    variable ptap_bare_tracks 1     ;# at least this bare substrate between a p-tap ring and the boundary, tracks
    variable wire 52                ;# met1 strap and stub width, units (0.26 um); one via1 region
    variable bus 56                 ;# met2 bus width, units (0.28 um)
    variable pin 56                 ;# met2 pin square side, units (0.28 um), centred on a track crossing
    variable via 52                 ;# Magic via1 region side, units (0.26 um: one 0.15 um cut)
    variable via_end 12             ;# met1 or met2 beyond a via1 region at a wire's end, units (0.06 um)
    variable unit_w_um 4            ;# frozen unit gate width, um (doc/unit-study.md)
    variable unit_l_um 4            ;# frozen unit gate length, um
    variable res_tracks_x 4         ;# resistor unit footprint across its body, tracks (1.84 um)
    variable res_tracks_y 27        ;# resistor unit footprint along its body, heads included, tracks (12.42 um)
    variable res_w_um 1.41          ;# frozen resistor unit width, um
    variable res_l_um 7.21          ;# frozen resistor unit length as the kit extracts it: the drawn body of 7.05 um
                                    ;# plus 0.16 um (l=l+0.16 of res_xhigh_po_1p41 in sky130A.tech)
}

