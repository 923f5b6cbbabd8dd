namespace eval dm::views {
    variable model [dict create n sky130_fd_pr__nfet_g5v0d10v5 p sky130_fd_pr__pfet_g5v0d10v5]
    variable resistor sky130_fd_pr__res_xhigh_po_1p41
}

proc dm::views::um {u} {
    return [format %.3f [expr {$u / double($::dm::grid::units_per_um)}]]
}

# Dummies are left out of the subcircuit because every terminal and the body sit on the ring net, so LVS drops
# them as shorted devices. A dummy that is not fully shorted would have to be listed.
proc dm::views::spice {plan} {
    variable model
    variable resistor
    if {[dict exists $plan spice]} { return [dict get $plan spice] }
    set name [dict get $plan name]
    set pol [dict get $plan polarity]
    set body [dict get $plan ring net]
    set w $::dm::grid::unit_w_um
    set l $::dm::grid::unit_l_um
    set res [expr {[dict exists $plan unit_kind] && [dict get $plan unit_kind] eq "res"}]
    set out "* $name: [dict get $plan kind], written by lib/views.tcl from the plan that lib/magic.tcl draws (make).\n"
    append out "* pattern: [dict get $plan pattern]\n"
    append out ".subckt $name [join [dict get $plan ports] { }]\n"
    set n 0
    foreach u [dict get $plan units] {
        if {[dict get $u token] eq "D"} { continue }
        if {$res} {
            append out "XR$n [dict get $u d] [dict get $u s] $body $resistor l=$::dm::grid::res_l_um\n"
        } else {
            append out "XU$n [dict get $u d] [dict get $u g] [dict get $u s] $body [dict get $model $pol] w=$w l=$l\n"
        }
        incr n
    }
    append out ".ends $name\n"
    return $out
}

# Rectangles less the holes, each {x0 y0 x1 y1}. A hole that lies within a rectangle's width across its length cuts
# the rectangle through, along its length (x where it is no taller than wide), as a pin square cuts a bus or a
# vertical. Any other hole leaves the rectangle whole.
proc dm::views::less {rects holes} {
    set out {}
    foreach r $rects {
        lassign $r x0 y0 x1 y1
        set along_x [expr {$x1 - $x0 >= $y1 - $y0}]
        set pieces [list [expr {$along_x ? [list $x0 $x1] : [list $y0 $y1]}]]
        foreach hole $holes {
            lassign $hole hx0 hy0 hx1 hy1
            if {$along_x} {
                if {$hy0 < $y0 || $hy1 > $y1} { continue }
                set lo $hx0
                set hi $hx1
            } else {
                if {$hx0 < $x0 || $hx1 > $x1} { continue }
                set lo $hy0
                set hi $hy1
            }
            set next {}
            foreach span $pieces {
                lassign $span a b
                if {$hi <= $a || $lo >= $b} { lappend next $span; continue }
                if {$lo > $a} { lappend next [list $a $lo] }
                if {$hi < $b} { lappend next [list $hi $b] }
            }
            set pieces $next
        }
        foreach span $pieces {
            lassign $span a b
            lappend out [expr {$along_x ? [list $a $y0 $b $y1] : [list $x0 $a $x1 $b]}]
        }
    }
    return $out
}

# met2 buses less the pin squares
proc dm::views::obs_met2 {plan} {
    set extra [expr {[dict exists $plan obs] ? [dict get $plan obs] : {}}]
    set rects {}
    foreach r [concat [dict get $plan rects] $extra] {
        lassign $r layer x0 y0 x1 y1
        if {$layer eq "metal2"} { lappend rects [list $x0 $y0 $x1 $y1] }
    }
    set holes [lmap p [dict get $plan pins] {
        lassign $p net px py h
        list [expr {$px - $h}] [expr {$py - $h}] [expr {$px + $h}] [expr {$py + $h}]
    }]
    return [less $rects $holes]
}

proc dm::views::lef_rect {x0 y0 x1 y1} {
    return "        RECT [um $x0] [um $y0] [um $x1] [um $y1] ;\n"
}

# lef abstract
# A block's plan gives its own pin shapes (pin_rects: NET USE LAYER X0 Y0 X1 Y1) and its obstructions layer by
# layer as drawn (obs_layers: LAYER RECTS); a case's plan has neither and gets met2 pin squares over whole-cell
# obstructions to via1 and its met2 buses.
proc dm::views::lef {plan} {
    set name [dict get $plan name]
    set W [dict get $plan W]
    set H [dict get $plan H]
    set drawer [expr {[dict exists $plan drawn_by] ? [dict get $plan drawn_by] : "lib/magic.tcl"}]
    set out "# $name: LEF abstract, written by lib/views.tcl from the plan that $drawer draws (make).\n"
    append out "VERSION 5.7 ;\nBUSBITCHARS \"\[\]\" ;\nDIVIDERCHAR \"/\" ;\n"
    append out "MACRO $name\n  CLASS BLOCK ;\n  FOREIGN $name 0 0 ;\n  ORIGIN 0 0 ;\n  SIZE [um $W] BY [um $H] ;\n"
    if {[dict exists $plan pin_rects]} {
        set shapes [dict get $plan pin_rects]
    } else {
        set shapes {}
        foreach p [dict get $plan pins] {
            lassign $p net x y h
            set use [expr {[dict size [dict get $plan ring]] && $net eq [dict get $plan ring net] ? ([dict get $plan polarity] eq "n" ? "GROUND" : "POWER") : "SIGNAL"}]
            lappend shapes [list $net $use met2 [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]]
        }
    }
    # one PIN a net, with a PORT for each of its shapes, as a pair's joined ring net has one shape in each half
    set uses [dict create]
    set ports [dict create]
    foreach shape $shapes {
        lassign $shape net use layer x0 y0 x1 y1
        if {[dict exists $uses $net] && [dict get $uses $net] ne $use} {
            error "dm::views::lef: $name: pin $net has shapes of use [dict get $uses $net] and $use"
        }
        dict set uses $net $use
        dict lappend ports $net "    PORT\n      LAYER $layer ;\n[lef_rect $x0 $y0 $x1 $y1]    END\n"
    }
    dict for {net use} $uses {
        append out "  PIN $net\n    DIRECTION INOUT ;\n    USE $use ;\n[join [dict get $ports $net] {}]  END $net\n"
    }
    if {[dict exists $plan obs_layers]} {
        set layers [dict get $plan obs_layers]
    } else {
        set whole [list [list 0 0 $W $H]]
        set layers [list li1 $whole met1 $whole via $whole met2 [obs_met2 $plan]]
    }
    append out "  OBS\n"
    foreach {layer rects} $layers {
        append out "      LAYER $layer ;\n"
        foreach r $rects { append out [lef_rect {*}$r] }
    }
    append out "  END\nEND $name\n\nEND LIBRARY\n"
    return $out
}

# symbol listing
proc dm::views::sym {plan} {
    set T $::dm::grid::track
    set name [dict get $plan name]
    set out "# $name: symbol listing, written by lib/views.tcl from the plan that lib/magic.tcl draws (make).\n"
    append out "# pin NAME DIRECTION SIDE ORDER X_TRACK Y_TRACK (track crossings from the prBoundary's lower-left corner)\n"
    append out "cell $name [dict get $plan kind]\n"
    append out "size_tracks [expr {[dict get $plan W] / $T}] [expr {[dict get $plan H] / $T}]\n"
    # a port of several pin shapes is one symbol pin, at its first shape
    set order 1
    set seen {}
    foreach p [dict get $plan pins] {
        lassign $p net x y h
        if {$net in $seen} { continue }
        lappend seen $net
        append out "pin $net inout right $order [expr {$x / $T}] [expr {$y / $T}]\n"
        incr order
    }
    append out "pattern [dict get $plan pattern]\n"
    if {[dict exists $plan insts] && ![llength [dict get $plan rows]]} {
        foreach i [dict get $plan insts] { append out "wraps [lindex $i 0] at_tracks [expr {[lindex $i 1] / $T}] [expr {[lindex $i 2] / $T}]\n" }
    }
    set r 0
    foreach row [dict get $plan rows] {
        append out "row $r [join $row { }]\n"
        incr r
    }
    return $out
}
