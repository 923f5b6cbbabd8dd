namespace eval dm::array {
    # Leaf footprints. Each terminal is {pad_x pad_y stub_x side}: its met1 pad in the leaf, the x of the met1
    # stub that runs from it to its net's bus, and the side of the unit whose channel holds that bus. A stub off
    # its pad's x is joined to the pad by a met1 jog. The resistor's two stubs stand on different tracks, so that
    # a top stub of one row and a bottom stub of the row above share a channel without meeting.
    variable footprints [dict create \
        mos [dict create terms {s {78 948 78 up} g {506 948 506 up} d {934 948 934 up}} dummy_terms {g} strips 1] \
        res [dict create terms {d {184 40 92 down} s {184 2394 276 up}} dummy_terms {d s} strips 0]]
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

# footprint of a unit kind, sizes in internal units
proc dm::array::footprint {kind} {
    variable footprints
    if {![dict exists $footprints $kind]} { error "dm::array: unit kind '$kind': must be mos or res" }
    set T [T]
    set fp [dict get $footprints $kind]
    if {$kind eq "mos"} {
        dict set fp w [expr {$::dm::grid::unit_tracks * $T}]
        dict set fp h [expr {$::dm::grid::unit_tracks * $T}]
    } else {
        dict set fp w [expr {$::dm::grid::res_tracks_x * $T}]
        dict set fp h [expr {$::dm::grid::res_tracks_y * $T}]
    }
    return $fp
}

# leaf cell of a token
proc dm::array::leaf_of {kind polarity token} {
    if {$kind eq "res"} { return dm_runit }
    if {$token eq "D"} { return dm_${polarity}dummy }
    return dm_${polarity}unit
}

# channel nets, lowest track first
proc dm::array::bus_nets {ports ring_net units} {
    set nets {}
    foreach p $ports { if {$p ne $ring_net} { lappend nets $p } }
    foreach u $units {
        foreach term {d g s} {
            if {![dict exists $u $term]} { continue }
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
            set unit [dict create row $r col $c token $token d $d s $s]
            if {[dict exists $dev g]} { dict set unit g [dict get $dev g] }
            lappend out $unit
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
    set T [T]
    foreach k {name polarity rows devices ports ring_net pattern} {
        if {![dict exists $args_dict $k]} { error "dm::array: plan needs '$k'" }
        set $k [dict get $args_dict $k]
    }
    set unit_kind [expr {[dict exists $args_dict unit_kind] ? [dict get $args_dict unit_kind] : "mos"}]
    set fp [footprint $unit_kind]
    if {$polarity ni {n p}} { error "dm::array: -polarity '$polarity': must be n or p" }
    if {$unit_kind eq "res" && $polarity ne "n"} { error "dm::array: a resistor array sits in a p-tap ring (polarity n)" }
    if {$ring_net ni $ports} { error "dm::array: ring net '$ring_net' is not a port of $name" }
    set R [llength $rows]
    set C [llength [lindex $rows 0]]
    foreach row $rows {
        if {[llength $row] != $C} { error "dm::array: rows of $name differ in length" }
    }
    set units [units $rows $devices $ring_net]
    set nets [bus_nets $ports $ring_net $units]
    set nb [llength $nets]
    # channels: one above every row, and one below the lowest row when a terminal faces down
    set terms [dict get $fp terms]
    set below 0
    dict for {term t} $terms { if {[lindex $t 3] eq "down"} { set below 1 } }
    set channels [expr {$R + $below}]
    set spine_nets [expr {$channels > 1 ? [lrange $nets 0 end-1] : {}}]
    set ns [llength $spine_nets]
    set unit_w [dict get $fp w]
    set unit_h [dict get $fp h]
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
    set x_e [expr {$x_a + $C * $unit_w}]
    set x_pin [expr {$x_e + $T}]
    set x_inner1 [expr {$x_pin + 2 * $T}]
    set x_ring1 [expr {$x_inner1 + $::dm::grid::ring_tracks * $T}]
    set W [expr {$x_ring1 + $halo * $T}]
    # y positions
    set pitch_y [expr {$unit_h + ($nb + 1) * $T}]
    set y_inner0 [expr {($halo + $::dm::grid::ring_tracks) * $T}]
    set y_first [expr {$y_inner0 + $::dm::grid::ring_gap_tracks * $T + $below * ($nb + 1) * $T}]
    set y_inner1 [expr {$y_first + $R * $pitch_y}]
    set y_ring1 [expr {$y_inner1 + $::dm::grid::ring_tracks * $T}]
    set H [expr {$y_ring1 + $halo * $T}]

    set insts {}
    set rects {}
    set vias {}
    # bus_y(c,net): channel c lies above row c; channel -1 below row 0
    for {set c [expr {-$below}]} {$c < $R} {incr c} {
        set t 0
        foreach net $nets {
            set bus_y($c,$net) [expr {$y_first + $c * $pitch_y + $unit_h + ($t + 1) * $T}]
            incr t
        }
    }
    for {set r 0} {$r < $R} {incr r} {
        set y_row [expr {$y_first + $r * $pitch_y}]
        foreach u $units {
            if {[dict get $u row] != $r} { continue }
            set token [dict get $u token]
            set x0 [expr {$x_a + [dict get $u col] * $unit_w}]
            lappend insts [list [leaf_of $unit_kind $polarity $token] $x0 $y_row $token]
            foreach term [expr {$token eq "D" ? [dict get $fp dummy_terms] : [dict keys $terms]}] {
                lassign [dict get $terms $term] px py sx side
                set net [dict get $u $term]
                set xp [expr {$x0 + $px}]
                set xc [expr {$x0 + $sx}]
                set yp [expr {$y_row + $py}]
                set jog [expr {$xc != $xp ? $hw : 0}]
                if {$jog} {
                    lappend rects [rect metal1 [expr {min($xc, $xp) - $hw}] [expr {$yp - $hw}] [expr {max($xc, $xp) + $hw}] [expr {$yp + $hw}]]
                }
                if {$side eq "up"} {
                    set yb $bus_y($r,$net)
                    lappend rects [rect metal1 [expr {$xc - $hw}] [expr {$yp - $jog}] [expr {$xc + $hw}] [expr {$yb + $hv + $ve}]]
                } else {
                    set yb $bus_y([expr {$r - 1}],$net)
                    lappend rects [rect metal1 [expr {$xc - $hw}] [expr {$yb - $hv - $ve}] [expr {$xc + $hw}] [expr {$yp + $jog}]]
                }
                lappend vias [list $xc $yb]
            }
        }
    }
    # buses of every channel
    for {set c [expr {-$below}]} {$c < $R} {incr c} {
        foreach net $nets {
            set yb $bus_y($c,$net)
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
    # tap strips under every row but the lowest, for the latch-up distance of MOS diffusion
    set taps {}
    for {set r 1} {$r < $R && [dict get $fp strips]} {incr r} {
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
        set y0 [expr {$bus_y([expr {-$below}],$net) - $hv - $ve}]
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
        nwell [expr {$polarity eq "p"}] unit_kind $unit_kind]
}
