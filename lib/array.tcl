# lib/array.tcl: the array engine. Pure Tcl: it turns a unit order per row (from lib/pattern.tcl) and a net map
# into a plan (leaf instances, wires, vias, pins, ring, boundary), in Magic internal units (0.005 um).
# lib/magic.tcl draws a plan; lib/views.tcl writes the SPICE, LEF and symbol views from the same plan.
# It is the one place that decides geometry: a fix here fixes every primitive.
#
# Layout of a plan (x and y in tracks of 0.46 um, from the prBoundary's lower-left corner):
#   halo (1) | ring (1) | gap (1) | spines, one per net, only with 2 rows or more | gap (1) |
#   units, 11 tracks each | gap to the pin line (1) | pin line | gap (1) | ring (1) | halo (1)
#   Every row of units has a channel above it: one met2 bus per net on a track line, dummies' net lowest.
#   Each unit's source, gate and drain rise on met1 stubs to a via1 on its net's bus.
#   Spines (met1, vertical) join one net's buses across channels. The ring net's bus ends on the ring itself.
#   Pins are met2 squares on the top channel's buses, centred on the pin line.

namespace eval dm::array {
    # Terminal stub centres of a leaf unit, units from its left edge; stubs start at stub_y0 in the leaf.
    variable term_x [dict create s 78 g 506 d 934]
    variable stub_y0 948
    variable leaf_size 1012
}

# Track pitch and the other grid numbers come from tech/grid.tcl alone.
proc dm::array::T {} { return $::dm::grid::track }

# The leaf cell of one token: a unit of the polarity, or its dummy.
proc dm::array::leaf_of {polarity token} {
    if {$token eq "D"} { return dm_${polarity}dummy }
    return dm_${polarity}unit
}

# The channel's net order: the dummies' net first (lowest track), then the ports in order.
proc dm::array::bus_nets {ports dummy_net} {
    set nets [list $dummy_net]
    foreach p $ports { if {$p ne $dummy_net} { lappend nets $p } }
    return $nets
}

# Net of each terminal of a unit token, from the device table (dict index -> {d NET g NET s NET}).
proc dm::array::terminals {devices token dummy_net} {
    if {$token eq "D"} { return [dict create g $dummy_net] }
    if {![dict exists $devices $token]} {
        error "dm::array: unit token '$token' names no device of the net map"
    }
    return [dict get $devices $token]
}

proc dm::array::rect {layer x0 y0 x1 y1} { return [list $layer $x0 $y0 $x1 $y1] }

# Compute a plan. Arguments (a dict):
#   name polarity(n|p) rows(list of rows of tokens) devices(index -> {d g s} nets) ports(order) ring_net
#   pattern(text for the symbol listing)
proc dm::array::plan {args_dict} {
    variable term_x
    variable stub_y0
    variable leaf_size
    set T [T]
    foreach k {name polarity rows devices ports ring_net pattern} {
        if {![dict exists $args_dict $k]} { error "dm::array: plan needs '$k'" }
        set $k [dict get $args_dict $k]
    }
    if {$polarity ni {n p}} { error "dm::array: -polarity '$polarity': must be n or p" }
    if {$ring_net ni $ports} { error "dm::array: ring net '$ring_net' is not a port of $name" }
    set R [llength $rows]
    set C [llength [lindex $rows 0]]
    foreach row $rows {
        if {[llength $row] != $C} { error "dm::array: rows of $name differ in length" }
    }
    set nets [bus_nets $ports $ring_net]
    set nb [llength $nets]
    set spine_nets [expr {$R > 1 ? [lrange $nets 1 end] : {}}]
    set ns [llength $spine_nets]
    set unit [expr {$::dm::grid::unit_tracks * $T}]
    set w $::dm::grid::wire
    set hw [expr {$w / 2}]
    set hb [expr {$::dm::grid::bus / 2}]
    set hv [expr {$::dm::grid::via / 2}]
    set ve $::dm::grid::via_end
    set hp [expr {$::dm::grid::pin / 2}]

    # x positions
    set x_ring0 [expr {$::dm::grid::halo_tracks * $T}]
    set x_inner0 [expr {$x_ring0 + $::dm::grid::ring_tracks * $T}]
    set x_a [expr {$ns > 0 ? $x_inner0 + ($ns + 2) * $T : $x_inner0 + $::dm::grid::ring_gap_tracks * $T}]
    set x_e [expr {$x_a + $C * $unit}]
    set x_pin [expr {$x_e + $T}]
    set x_inner1 [expr {$x_pin + 2 * $T}]
    set x_ring1 [expr {$x_inner1 + $::dm::grid::ring_tracks * $T}]
    set W [expr {$x_ring1 + $::dm::grid::halo_tracks * $T}]
    # y positions: row r starts at y_row(r); its channel's bus t lies on y_row(r) + unit + (t+1)*T
    set y_inner0 [expr {($::dm::grid::halo_tracks + $::dm::grid::ring_tracks) * $T}]
    set y_first [expr {$y_inner0 + $::dm::grid::ring_gap_tracks * $T}]
    set pitch_y [expr {$unit + ($nb + 1) * $T}]
    set y_inner1 [expr {$y_first + $R * $pitch_y}]
    set y_ring1 [expr {$y_inner1 + $::dm::grid::ring_tracks * $T}]
    set H [expr {$y_ring1 + $::dm::grid::halo_tracks * $T}]

    set insts {}
    set rects {}
    set vias {}
    # bus_y(r,net)
    for {set r 0} {$r < $R} {incr r} {
        set y_row [expr {$y_first + $r * $pitch_y}]
        set t 0
        foreach net $nets {
            set bus_y($r,$net) [expr {$y_row + $unit + ($t + 1) * $T}]
            incr t
        }
        set c 0
        foreach token [lindex $rows $r] {
            set x0 [expr {$x_a + $c * $unit}]
            lappend insts [list [leaf_of $polarity $token] $x0 $y_row $token]
            dict for {term net} [terminals $devices $token $ring_net] {
                if {$net ni $nets} { error "dm::array: net '$net' of unit $token is not a port of $name" }
                set xc [expr {$x0 + [dict get $term_x $term]}]
                set yb $bus_y($r,$net)
                lappend rects [rect metal1 [expr {$xc - $hw}] [expr {$y_row + $stub_y0}] [expr {$xc + $hw}] [expr {$yb + $hv + $ve}]]
                lappend vias [list $xc $yb]
            }
            incr c
        }
        # buses of this channel
        foreach net $nets {
            set yb $bus_y($r,$net)
            if {$net eq $ring_net} {
                set xl [expr {$x_ring0 + $T / 2 - $hv - $ve}]
                set xr [expr {$x_inner1 + $T / 2 + $hv + $ve}]
                lappend vias [list [expr {$x_ring0 + $T / 2}] $yb] [list [expr {$x_inner1 + $T / 2}] $yb]
                lappend ring_spots [expr {$yb / $T}]
            } elseif {$ns > 0} {
                set k [lsearch $spine_nets $net]
                set xs [expr {$x_inner0 + ($k + 1) * $T}]
                set xl [expr {$xs - $hv - $ve}]
                set xr [expr {$x_pin + $hp}]
                lappend vias [list $xs $yb]
            } else {
                set xl [expr {$x_a}]
                set xr [expr {$x_pin + $hp}]
            }
            lappend rects [rect metal2 $xl [expr {$yb - $hb}] $xr [expr {$yb + $hb}]]
        }
    }
    # spines: one per net, from its bus in the lowest channel to its bus in the highest
    foreach net $spine_nets {
        set k [lsearch $spine_nets $net]
        set xs [expr {$x_inner0 + ($k + 1) * $T}]
        set y0 [expr {$bus_y(0,$net) - $hv - $ve}]
        set y1 [expr {$bus_y([expr {$R - 1}],$net) + $hv + $ve}]
        lappend rects [rect metal1 [expr {$xs - $hw}] $y0 [expr {$xs + $hw}] $y1]
    }
    # pins: met2 squares on the top channel's buses, centred on the pin line
    set pins {}
    foreach net $ports {
        set yb $bus_y([expr {$R - 1}],$net)
        lappend pins [list $net $x_pin $yb $hp]
    }
    set ring [dict create net $ring_net polarity $polarity \
        x0 $x_ring0 y0 $x_ring0 nx [expr {($x_ring1 - $x_ring0) / $T}] ny [expr {($y_ring1 - $x_ring0) / $T}] \
        plain_rows $ring_spots]
    set kind [expr {[dict exists $args_dict kind] ? [dict get $args_dict kind] : "matched array"}]
    return [dict create name $name kind $kind polarity $polarity W $W H $H insts $insts rects $rects vias $vias \
        pins $pins ports $ports ring $ring devices $devices rows $rows pattern $pattern \
        nwell [expr {$polarity eq "p"}]]
}
