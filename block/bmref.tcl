source [file join [file dirname [file dirname [file normalize [info script]]]] lib library.tcl]

namespace eval bmref {
    variable m3 33
    variable insts {}
    variable drawn {}
    variable spots {}

    # Instances in tracks: left edge, bottom edge, whether the cell is turned upside down so that its pins face
    # the nearer channel, and the fan-out column on its right into which its pins leave.
    variable place {
        XSINK {0 0 0 A}
        XSUA {300 70 0 E}
        XSUB {300 97 0 E}
        XPCAS {0 136 0 C}
        XCORE {241 136 0 B}
        XRS {241 177 1 B}
        XNCAS {0 259 1 D}
    }

    # met3 verticals by fan-out column, in tracks, with half widths in units
    variable columns {
        A {VSS {283 138} IOUT1 {286 33} IOUT2 {288 33} IOUT3 {290 33} IOUT4 {292 33} VIN {294 33} VB {296 33} VCP {298 33}}
        E {VBP {320 33} VCN {322 33} VSSU {324 33} VCP {326 33} VB {328 33}}
        C {VDD {224 138} VBP {227 33} VCP {229 33} VBN {231 33} VCN {233 33} VIN {235 33} VB {237 33}}
        B {NRS {335 33} VSS {337 69} VBN {343 33} ND2 {345 33}}
        D {VSS {177 92} ND2 {180 33} VBP {182 33} VCN {184 33}}
    }

    # met2 lines of the two channels: net, track, half width in units, and the columns it joins
    variable channel {
        {VSS 126 200 {A B}} {VIN 129 28 {A C}} {VB 130 28 {A C E}} {VCP 131 28 {A C E}} {VBP 132 28 {C E}}
        {VCN 133 28 {C E}}
        {VSS 251 200 {B D}} {VBN 254 28 {C B}} {ND2 255 28 {B D}} {VCN 256 28 {C D}} {VBP 257 28 {C D}}
    }

    # block pins on met3 at the edges: net, column, edge
    variable ports {VDD C top VSS A bottom IOUT1 A bottom IOUT2 A bottom IOUT3 A bottom IOUT4 A bottom VSSU E bottom}
    variable uses {VDD POWER VSS GROUND VSSU GROUND IOUT1 SIGNAL IOUT2 SIGNAL IOUT3 SIGNAL IOUT4 SIGNAL}

    # M1's source and Rs's bottom end share a met2 wire of their own, which meets VSS once, at M1's end. Rs's
    # current along the thin wire raises Rs's bottom by about what M1's current raises M1's source inside the core
    # cell, so that the two stand within 0.1 mV (doc/bmref-layout.md). Its x is in tracks, its half width in units.
    variable kelvin {x 340 hw 28 tie {XCORE S0} ports {XCORE S0 XRS R1B XRS R2B XRS R3B}}

    variable W 347
    variable H 287
    variable labels {VBN VBP VCN VCP VB VIN NRS ND2}
}

proc bmref::u {tracks} {
    return [expr {round($tracks * $::dm::grid::track)}]
}

proc bmref::rect {layer x0 y0 x1 y1} {
    variable drawn
    dm::magic::paint_rect $layer $x0 $y0 $x1 $y1
    dict lappend drawn $layer [list $x0 $y0 $x1 $y1]
}

# via2 cuts in a region, met2 beyond it by 9 units along x and met3 by 5 all round
proc bmref::via2 {x y {hx 28} {hy 28}} {
    rect metal2 [expr {$x - $hx - 9}] [expr {$y - $hy}] [expr {$x + $hx + 9}] [expr {$y + $hy}]
    rect metal3 [expr {$x - $hx - 5}] [expr {$y - $hy - 5}] [expr {$x + $hx + 5}] [expr {$y + $hy + 5}]
    rect via2 [expr {$x - $hx}] [expr {$y - $hy}] [expr {$x + $hx}] [expr {$y + $hy}]
}

# subcircuit calls of the schematic: instance to its cell and its nets in port order
proc bmref::schematic {path} {
    set f [open $path]
    set text [read $f]
    close $f
    set calls {}
    foreach line [split $text \n] {
        if {[string index $line 0] ne "X"} { continue }
        dict set calls [lindex $line 0] [list [lindex $line end] [lrange $line 1 end-1]]
    }
    return $calls
}

proc bmref::draw_cells {calls} {
    variable place
    variable insts
    foreach {inst where} $place {
        lassign [dict get $calls $inst] cell nets
        set plan [dm::cases::plan_of $cell]
        if {[lsearch [cellname list allcells] $cell] < 0} { dm::magic::draw $plan }
        if {[llength [dict get $plan ports]] != [llength $nets]} {
            error "bmref: $inst has [llength $nets] nets in block/bmref.spice and $cell [llength [dict get $plan ports]] ports"
        }
        lassign $where xt yt flip column
        dict set insts $inst [dict create cell $cell x [u $xt] y [u $yt] flip $flip column $column plan $plan \
            nets [dict create {*}[concat {*}[lmap p [dict get $plan ports] n $nets {list $p $n}]]]]
    }
    load bmref -silent
    units internal
    snap internal
    foreach inst [dict keys $insts] {
        set i [dict get $insts $inst]
        set x [dict get $i x]
        set y [dict get $i y]
        dm::magic::setbox $x $y $x $y
        if {[dict get $i flip]} {
            getcell [dict get $i cell] v child 0 0 parent $x [expr {$y + [dict get $i plan H]}]
        } else {
            getcell [dict get $i cell] child 0 0 parent $x $y
        }
        identify $inst
    }
}

# pins of every instance in block units: instance port net x y column
proc bmref::pins {} {
    variable insts
    set out {}
    dict for {inst i} $insts {
        foreach p [dict get $i plan pins] {
            lassign $p port px py
            set y [expr {[dict get $i flip] ? [dict get $i y] + [dict get $i plan H] - $py : [dict get $i y] + $py}]
            lappend out [list $inst $port [dict get $i nets $port] [expr {[dict get $i x] + $px}] $y [dict get $i column]]
        }
    }
    return $out
}

proc bmref::is_kelvin {inst port} {
    variable kelvin
    foreach {i p} [dict get $kelvin ports] { if {$i eq $inst && $p eq $port} { return 1 } }
    return 0
}

proc bmref::route {} {
    variable columns
    variable channel
    variable ports
    variable kelvin
    variable m3
    variable H
    set hw [expr {$::dm::grid::bus / 2}]
    variable spots
    set spans [dict create]
    set kelvin_ys {}

    # stubs from each pin to its net's vertical
    foreach pin [pins] {
        lassign $pin inst port net x y column
        if {[is_kelvin $inst $port]} {
            set kx [u [dict get $kelvin x]]
            rect metal2 [expr {$x - $hw}] [expr {$y - $hw}] [expr {$kx + [dict get $kelvin hw]}] [expr {$y + $hw}]
            lappend kelvin_ys $y
            continue
        }
        if {![dict exists $columns $column $net]} { error "bmref: net $net of $inst $port has no vertical in column $column" }
        lassign [dict get $columns $column $net] xt half
        set vx [u $xt]
        rect metal2 [expr {$x - $hw}] [expr {$y - $hw}] [expr {$vx + $hw + 9}] [expr {$y + $hw}]
        if {$half > $m3} {
            via2 $vx $y [expr {$half - 5}] 28
        } else {
            via2 $vx $y
        }
        dict lappend spans "$column $net" $y
    }

    # the kelvin wire and its one tie to VSS
    set kx [u [dict get $kelvin x]]
    set khw [dict get $kelvin hw]
    set ky0 [tcl::mathfunc::min {*}$kelvin_ys]
    set ky1 [tcl::mathfunc::max {*}$kelvin_ys]
    rect metal2 [expr {$kx - $khw}] [expr {$ky0 - $hw}] [expr {$kx + $khw}] [expr {$ky1 + $hw}]
    set tie [tie_y]
    lassign [dict get $columns B VSS] vssx
    via2 $kx $tie
    rect metal3 [u $vssx] [expr {$tie - $m3}] [expr {$kx + $m3}] [expr {$tie + $m3}]
    dict lappend spans "B VSS" $tie

    # channel lines and their vias
    foreach line $channel {
        lassign $line net yt half joins
        set y [u $yt]
        set xs {}
        foreach column $joins {
            if {![dict exists $columns $column $net]} { error "bmref: channel line $net at track $yt joins column $column, which has no $net" }
            lassign [dict get $columns $column $net] xt vhalf
            set vx [u $xt]
            lappend xs [expr {$vx - $vhalf}] [expr {$vx + $vhalf}]
            via2 $vx $y [expr {$vhalf - 5}] [expr {$half - 9 > 28 ? $half - 9 : 28}]
            dict lappend spans "$column $net" $y
        }
        set x0 [expr {[tcl::mathfunc::min {*}$xs] - 9}]
        rect metal2 $x0 [expr {$y - $half}] [expr {[tcl::mathfunc::max {*}$xs] + 9}] [expr {$y + $half}]
        if {![dict exists $spots $net]} {
            dict set spots $net [list metal2 [expr {$x0 + [u 2]}] [expr {$y - 28}] [expr {$x0 + [u 3]}] [expr {$y + 28}]]
        }
    }

    # verticals, to the edge for the block's pins
    foreach {net column edge} $ports {
        dict lappend spans "$column $net" [expr {$edge eq "top" ? [u $H] - $m3 : $m3}]
    }
    dict for {key ys} $spans {
        lassign $key column net
        lassign [dict get $columns $column $net] xt half
        set vx [u $xt]
        set y0 [expr {max([tcl::mathfunc::min {*}$ys] - $m3, 0)}]
        set y1 [expr {min([tcl::mathfunc::max {*}$ys] + $m3, [u $H])}]
        rect metal3 [expr {$vx - $half}] $y0 [expr {$vx + $half}] $y1
        if {![dict exists $spots $net]} {
            set ym [expr {($y0 + $y1) / 2}]
            dict set spots $net [list metal3 [expr {$vx - $half}] [expr {$ym - 33}] [expr {$vx + $half}] [expr {$ym + 33}]]
        }
    }
}

# the tie at the pin that the kelvin entry names
proc bmref::tie_y {} {
    variable kelvin
    lassign [dict get $kelvin tie] inst port
    foreach pin [pins] {
        lassign $pin i p net x y
        if {$i eq $inst && $p eq $port} { return $y }
    }
    error "bmref: the kelvin tie $inst $port is no pin"
}

proc bmref::label_nets {} {
    variable spots
    variable labels
    foreach net $labels {
        if {![dict exists $spots $net]} { error "bmref: net $net to be labelled is not drawn" }
        lassign [dict get $spots $net] layer x0 y0 x1 y1
        dm::magic::setbox $x0 $y0 $x1 $y1
        label $net c $layer
    }
}

proc bmref::pin_rects {} {
    variable ports
    variable columns
    variable uses
    variable H
    set out {}
    foreach {net column edge} $ports {
        set x [u [lindex [dict get $columns $column $net] 0]]
        set y0 [expr {$edge eq "top" ? [u $H] - 66 : 0}]
        lappend out [list $net [dict get $uses $net] met3 [expr {$x - 33}] $y0 [expr {$x + 33}] [expr {$y0 + 66}]]
    }
    return $out
}

proc bmref::label_ports {order} {
    set n 1
    foreach net $order {
        set hit [lsearch -inline -index 0 [pin_rects] $net]
        if {$hit eq ""} { error "bmref: port $net of block/bmref.spice has no pin" }
        lassign $hit - use - x0 y0 x1 y1
        dm::magic::setbox $x0 $y0 $x1 $y1
        label $net c metal3
        port make $n
        port use [string tolower $use]
        port class inout
        incr n
    }
}

proc bmref::main {} {
    variable W
    variable H
    variable drawn
    dm::build::load_lib
    set root $dm::build::root
    set build $dm::build::build
    if {[info exists ::env(DM_BUILD)] && $::env(DM_BUILD) ne ""} { set build [file normalize $::env(DM_BUILD)] }
    dm::cases::read [file join $root tests cases cases.tcl]
    addpath $dm::build::leafdir
    foreach d {gds views/lef} { file mkdir [file join $build $d] }

    set spice [file join $root block bmref.spice]
    set calls [schematic $spice]
    set f [open $spice]
    regexp -line {^\.subckt bmref (.*)$} [read $f] - order
    close $f

    draw_cells $calls
    route
    label_nets
    label_ports $order
    property FIXED_BBOX "0 0 [u $W] [u $H]"

    set pairs [dm::magic::write bmref $build]
    set whole [list [list 0 0 [u $W] [u $H]]]
    set plan [dict create name bmref drawn_by block/bmref.tcl W [u $W] H [u $H] pin_rects [pin_rects] \
        obs_layers [list li1 $whole met1 $whole via $whole met2 $whole via2 $whole met3 [dm::views::less [dict get $drawn metal3] [lmap p [pin_rects] {lrange $p 3 end}]]]]
    set tmp [file join $build views lef .bmref.lef.tmp]
    dm::build::write_file $tmp [dm::views::lef $plan]
    lappend pairs [list $tmp [file join $build views lef bmref.lef]]
    foreach pair $pairs { file rename -force {*}$pair }
    puts "bmref: wrote [file join $build gds bmref.gds], [u $W] by [u $H] units"
}

if {[catch {bmref::main} message]} {
    puts stderr "bmref: FAILED: $message"
    if {[info exists ::env(DM_DEBUG)]} { puts stderr $::errorInfo }
    exit 1
}
exit 0
