namespace eval dm::magic {}

proc dm::magic::setbox {x0 y0 x1 y1} {
    box values $x0 $y0 $x1 $y1
}

proc dm::magic::place {cell x y} {
    if {[lsearch [cellname list allcells] $cell] < 0 && ![file exists [file join $::dm::build::leafdir $cell.mag]]} {
        error "dm::magic: leaf cell '$cell' is missing from leaf/"
    }
    setbox $x $y $x $y
    getcell $cell child 0 0 parent $x $y
}

proc dm::magic::paint_rect {layer x0 y0 x1 y1} {
    setbox $x0 $y0 $x1 $y1
    paint $layer
}

# draw a plan as a new cell
proc dm::magic::draw {plan} {
    set name [dict get $plan name]
    if {[lsearch [cellname list allcells] $name] >= 0} { error "dm::magic: cell '$name' is drawn twice" }
    # an abutted pair's two cells first
    if {[dict exists $plan subplans]} {
        foreach sub [dict get $plan subplans] {
            if {[lsearch [cellname list allcells] [dict get $sub name]] < 0} { draw $sub }
        }
    }
    load $name -silent
    units internal
    snap internal
    set W [dict get $plan W]
    set H [dict get $plan H]
    foreach inst [dict get $plan insts] {
        lassign $inst cell x y
        place $cell $x $y
    }
    foreach piece [expr {[dict size [dict get $plan ring]] ? [dm::ring::pieces [dict get $plan ring]] : {}}] {
        lassign $piece cell x y
        place $cell $x $y
    }
    foreach r [dict get $plan rects] { paint_rect {*}$r }
    set tap [dict get {n {mvpsubdiff mvpsubdiffcont} p {mvnsubdiff mvnsubdiffcont}} [dict get $plan polarity]]
    foreach t [dict get $plan taps] {
        lassign $t kind x0 y0 x1 y1
        set layer [dict get [dict create tap [lindex $tap 0] tapcont [lindex $tap 1] li1 locali mcon viali] $kind]
        paint_rect $layer $x0 $y0 $x1 $y1
    }
    set hv [expr {$::dm::grid::via / 2}]
    foreach v [dict get $plan vias] {
        lassign $v x y
        paint_rect via1 [expr {$x - $hv}] [expr {$y - $hv}] [expr {$x + $hv}] [expr {$y + $hv}]
    }
    if {[dict get $plan nwell]} { paint_rect nwell 0 0 $W $H }
    set order 1
    foreach p [dict get $plan pins] {
        lassign $p net x y h
        # every pin square is the top cell's own met2, so its pin shape is whole whatever lies beneath
        paint_rect metal2 [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
        label $net c metal2
        port make $order
        port use [expr {[dict size [dict get $plan ring]] && $net eq [dict get $plan ring net] ? ([dict get $plan polarity] eq "n" ? "ground" : "power") : "signal"}]
        port class inout
        incr order
    }
    property FIXED_BBOX "0 0 $W $H"
    select top cell
    return $name
}

# gds under a temporary name
proc dm::magic::write {name build} {
    set pairs {}
    set gds [file join $build gds $name.gds]
    set tmp [file join $build gds .$name.gds.tmp]
    # Magic leaves the resistor unit's urpm (79/20) out of every GDS write of a session after the unit's first, so
    # each leaf cell is read afresh from leaf/ before a write.
    foreach cell [cellname list allcells] {
        if {[file exists [file join $::dm::build::leafdir $cell.mag]]} { flush $cell }
    }
    load $name
    select top cell
    gds write $tmp
    if {![file exists $tmp]} { error "dm::magic: Magic wrote no GDS for $name" }
    lappend pairs [list $tmp $gds]
    return $pairs
}
