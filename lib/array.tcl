namespace eval dm::array {
    # stub centres of a leaf unit
    variable term_x [dict create s 78 g 506 d 934]
    variable stub_y0 948
    variable leaf_size 1012
    # The tap strip's {bottom top} lies below the row's leaf origin. The leaf's diffusion starts 46 units above
    # its origin, so an MV tap stays 0.37 um from MV diffusion of the other type (diff/tap.15b).
    variable strip [dict create n {78 28} p {78 28}]
}

# track pitch
proc dm::array::T {} { return $::dm::grid::track }

# halo by polarity
proc dm::array::halo {polarity} {
    return [expr {$polarity eq "n" ? $::dm::grid::halo_tracks_n : $::dm::grid::halo_tracks_p}]
}

# leaf cell of a token
proc dm::array::leaf_of {polarity token} {
    if {$token eq "D"} { return dm_${polarity}dummy }
    return dm_${polarity}unit
}

# channel nets, lowest track first
proc dm::array::bus_nets {ports ring_net units} {
    set nets {}
    foreach p $ports { if {$p ne $ring_net} { lappend nets $p } }
    foreach u $units {
        foreach term {d g s} {
            set net [dict get $u $term]
            if {$net ni $nets && $net ne $ring_net} { lappend nets $net }
        }
    }
    lappend nets $ring_net
    return $nets
}

# joint net in a series string
proc dm::array::joint {device j m} { return N${device}_${j}_$m }

# terminal nets of every placed unit
proc dm::array::units {rows devices dummy_net} {
    set seen [dict create]
    set out {}
    set r 0
    foreach row $rows {
        set c 0
        foreach token $row {
            if {$token eq "D"} {
                lappend out [dict create row $r col $c token D d $dummy_net g $dummy_net s $dummy_net]
                incr c
                continue
            }
            if {![dict exists $devices $token]} {
                error "dm::array: unit token '$token' names no device of the net map"
            }
            set dev [dict get $devices $token]
            set ser [expr {[dict exists $dev ser] ? [dict get $dev ser] : 1}]
            set k [expr {[dict exists $seen $token] ? [dict get $seen $token] : 0}]
            dict set seen $token [expr {$k + 1}]
            set j [expr {$k / $ser}]
            set m [expr {$k % $ser}]
            set d [expr {$m == 0 ? [dict get $dev d] : [joint $token $j [expr {$m - 1}]]}]
            set s [expr {$m == $ser - 1 ? [dict get $dev s] : [joint $token $j $m]}]
            lappend out [dict create row $r col $c token $token d $d g [dict get $dev g] s $s]
            incr c
        }
        incr r
    }
    dict for {token dev} $devices {
        set ser [expr {[dict exists $dev ser] ? [dict get $dev ser] : 1}]
        set k [expr {[dict exists $seen $token] ? [dict get $seen $token] : 0}]
        if {$k == 0 || $k % $ser} {
            error "dm::array: device $token has $k placed units, not a whole number of strings of $ser"
        }
    }
    return $out
}

proc dm::array::rect {layer x0 y0 x1 y1} { return [list $layer $x0 $y0 $x1 $y1] }

# plan of an array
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
    set units [units $rows $devices $ring_net]
    set nets [bus_nets $ports $ring_net $units]
    set nb [llength $nets]
    set spine_nets [expr {$R > 1 ? [lrange $nets 0 end-1] : {}}]
    set ns [llength $spine_nets]
    set unit [expr {$::dm::grid::unit_tracks * $T}]
    set w $::dm::grid::wire
    set hw [expr {$w / 2}]
    set hb [expr {$::dm::grid::bus / 2}]
    set hv [expr {$::dm::grid::via / 2}]
    set ve $::dm::grid::via_end
    set hp [expr {$::dm::grid::pin / 2}]

    # x positions
    set halo [halo $polarity]
    set x_ring0 [expr {$halo * $T}]
    set x_inner0 [expr {$x_ring0 + $::dm::grid::ring_tracks * $T}]
    set x_a [expr {$ns > 0 ? $x_inner0 + ($ns + 2) * $T : $x_inner0 + $::dm::grid::ring_gap_tracks * $T}]
    set x_e [expr {$x_a + $C * $unit}]
    set x_pin [expr {$x_e + $T}]
    set x_inner1 [expr {$x_pin + 2 * $T}]
    set x_ring1 [expr {$x_inner1 + $::dm::grid::ring_tracks * $T}]
    set W [expr {$x_ring1 + $halo * $T}]
    # y positions
    set y_inner0 [expr {($halo + $::dm::grid::ring_tracks) * $T}]
    set y_first [expr {$y_inner0 + $::dm::grid::ring_gap_tracks * $T}]
    set pitch_y [expr {$unit + ($nb + 1) * $T}]
    set y_inner1 [expr {$y_first + $R * $pitch_y}]
    set y_ring1 [expr {$y_inner1 + $::dm::grid::ring_tracks * $T}]
    set H [expr {$y_ring1 + $halo * $T}]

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
        foreach u $units {
            if {[dict get $u row] != $r} { continue }
            set token [dict get $u token]
            set x0 [expr {$x_a + [dict get $u col] * $unit}]
            lappend insts [list [leaf_of $polarity $token] $x0 $y_row $token]
            set terms [expr {$token eq "D" ? {g} : {s g d}}]
            foreach term $terms {
                set net [dict get $u $term]
                set xc [expr {$x0 + [dict get $term_x $term]}]
                set yb $bus_y($r,$net)
                lappend rects [rect metal1 [expr {$xc - $hw}] [expr {$y_row + $stub_y0}] [expr {$xc + $hw}] [expr {$yb + $hv + $ve}]]
                lappend vias [list $xc $yb]
            }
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
                set xr [expr {$net in $ports ? $x_pin + $hp : $x_e}]
                lappend vias [list $xs $yb]
            } else {
                set xl [expr {$x_a}]
                set xr [expr {$net in $ports ? $x_pin + $hp : $x_e}]
            }
            lappend rects [rect metal2 $xl [expr {$yb - $hb}] $xr [expr {$yb + $hb}]]
        }
    }
    # tap strips under every row but the lowest, for the latch-up distance
    set taps {}
    for {set r 1} {$r < $R} {incr r} {
        set y_row [expr {$y_first + $r * $pitch_y}]
        lassign [dict get $::dm::array::strip $polarity] lo hi
        set yl [expr {$y_row - $lo}]
        set yh [expr {$y_row - $hi}]
        set yc [expr {($yl + $yh) / 2}]
        set xl [expr {$x_a - $T}]
        set xr [expr {$x_e + $T}]
        lappend taps [list tap $xl $yl $xr $yh]
        lappend taps [list li1 $xl [expr {$yl - 4}] $xr [expr {$yh + 4}]]
        for {set x [expr {$x_a + $T / 2}]} {$x < $x_e} {incr x $T} {
            lappend taps [list tapcont [expr {$x - 17}] [expr {$yc - 17}] [expr {$x + 17}] [expr {$yc + 17}]]
        }
        set yb $bus_y([expr {$r - 1}],$ring_net)
        foreach xm [list [expr {$x_a - $T / 2}] [expr {$x_e + $T / 2}]] {
            lappend taps [list mcon [expr {$xm - 17}] [expr {$yc - 17}] [expr {$xm + 17}] [expr {$yc + 17}]]
            lappend rects [rect metal1 [expr {$xm - $hw}] [expr {$yb - $hv - $ve}] [expr {$xm + $hw}] [expr {$yc + 17 + $ve}]]
            lappend vias [list $xm $yb]
        }
    }
    # spines
    foreach net $spine_nets {
        set k [lsearch $spine_nets $net]
        set xs [expr {$x_inner0 + ($k + 1) * $T}]
        set y0 [expr {$bus_y(0,$net) - $hv - $ve}]
        set y1 [expr {$bus_y([expr {$R - 1}],$net) + $hv + $ve}]
        lappend rects [rect metal1 [expr {$xs - $hw}] $y0 [expr {$xs + $hw}] $y1]
    }
    # pins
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
        pins $pins taps $taps ports $ports ring $ring devices $devices rows $rows units $units pattern $pattern \
        nwell [expr {$polarity eq "p"}]]
}
