namespace eval dm::ring {}

# piece cell by polarity
proc dm::ring::piece {polarity kind} {
    set tap [expr {$polarity eq "n" ? "ptap" : "ntap"}]
    return dm_${tap}_$kind
}

# Where a via1 of the ring net lands on a side, the two side pieces under it are drawn without cuts, so that no
# mcon lies under the via1. plain_rows holds those track lines.
proc dm::ring::pieces {ring} {
    set T $::dm::grid::track
    foreach k {polarity x0 y0 nx ny plain_rows} { set $k [dict get $ring $k] }
    if {$nx < 3 || $ny < 3} { error "dm::ring: a ring needs at least 3 by 3 pieces, got $nx by $ny" }
    set plain {}
    foreach j $plain_rows {
        set local [expr {$j - $y0 / $T}]
        lappend plain [expr {$local - 1}] $local
    }
    set out {}
    for {set i 0} {$i < $nx} {incr i} {
        foreach j [list 0 [expr {$ny - 1}]] {
            set kind [expr {$i == 0 || $i == $nx - 1 ? "corner" : "edge_h"}]
            lappend out [list [piece $polarity $kind] [expr {$x0 + $i * $T}] [expr {$y0 + $j * $T}]]
        }
    }
    for {set j 1} {$j < $ny - 1} {incr j} {
        set kind [expr {$j in $plain ? "corner" : "edge_v"}]
        foreach i [list 0 [expr {$nx - 1}]] {
            lappend out [list [piece $polarity $kind] [expr {$x0 + $i * $T}] [expr {$y0 + $j * $T}]]
        }
    }
    return $out
}


# outline, ports and met2 of a leaf cell
proc dm::ring::read_mag {path} {
    if {![file readable $path]} { error "dm::ring: -cell: no leaf cell '[file tail $path]' in leaf/" }
    set f [open $path]
    set lines [split [read $f] \n]
    close $f
    set section ""
    set ports {}
    set metal2 {}
    set bbox {}
    set last ""
    foreach line $lines {
        if {[regexp {^<< (\S+) >>$} $line -> section]} { continue }
        if {[regexp {^string FIXED_BBOX (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> a b c d]} { set bbox [list $a $b $c $d] }
        if {$section in {metal2 via1} && [regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> a b c d]} {
            lappend metal2 [list $a $b $c $d]
        }
        if {$section eq "labels" && [regexp {^rlabel metal2 (-?\d+) (-?\d+) (-?\d+) (-?\d+) \d+ (\S+)$} $line -> a b c d text]} {
            set last [list $text $a $b $c $d]
        }
        if {$section eq "labels" && [regexp {^port \d+} $line] && $last ne ""} { lappend ports $last; set last "" }
    }
    if {$bbox eq ""} { error "dm::ring: -cell [file tail $path]: no FIXED_BBOX property" }
    if {![llength $ports]} { error "dm::ring: -cell [file tail $path]: no port label on metal2" }
    return [dict create bbox $bbox ports $ports metal2 $metal2]
}

# The wrapped cell's subcircuit may end with one port more than its labels, the body, which the ring net takes.
proc dm::ring::child_nodes {cell spice names net} {
    if {![regexp -line -nocase "^\\.subckt\\s+$cell\\s+(.*)$" $spice -> ports]} {
        error "dm::ring: leaf/$cell.spice has no .subckt $cell"
    }
    set ports [regexp -all -inline {\S+} $ports]
    if {[lrange $ports 0 [expr {[llength $names] - 1}]] ne $names || [llength $ports] > [llength $names] + 1} {
        error "dm::ring: leaf/$cell.spice: .subckt $cell ports '$ports' must be the labelled ports '$names', and at most a body after them"
    }
    return [expr {[llength $ports] > [llength $names] ? [concat $names [list $net]] : $names}]
}

# The devices are read from the subcircuit and not from the drawn layers, because a plain cell draws its
# device in a used leaf cell and its own .mag holds only metal and, for a pfet, the n-well.
proc dm::ring::suit {cell polarity} {
    set head "dm::ring: -polarity '$polarity' with -cell $cell"
    set rule "a p-tap ring (polarity n) suits nfet and res_xhigh_po devices, and an n-tap ring (polarity p) suits pfet devices"
    set path [file join $::dm::build::leafdir $cell.spice]
    if {![file readable $path]} { error "$head: no leaf/$cell.spice to read its devices from; $rule" }
    set f [open $path]
    set lines [split [read $f] \n]
    close $f

    # element lines and the subcircuits they may call
    set subckts {}
    set elements {}
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        if {![llength $words]} continue
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt" && [llength $words] > 1} { lappend subckts [string tolower [lindex $words 1]] }
        if {[string index $first 0] in {* . +}} continue
        lappend elements [list [lindex $words 0] [string tolower [lindex [lsearch -all -inline -not -glob [lrange $words 1 end] *=*] end]]]
    }

    # device kinds
    set kinds {}
    foreach e $elements {
        lassign $e element model
        if {$model in $subckts} continue
        if {![regexp {^sky130_fd_pr__(nfet|pfet|res_xhigh_po)(_|$)} $model -> kind]} {
            error "$head: device $element of leaf/$cell.spice has model '$model', which is no nfet, pfet or res_xhigh_po; $rule"
        }
        lappend kinds $kind
    }
    set kinds [lsort -unique $kinds]
    if {![llength $kinds]} { error "$head: leaf/$cell.spice holds no device; $rule" }

    set suited [dict get {n {nfet res_xhigh_po} p {pfet}} $polarity]
    set held [join [lreplace $kinds end end] ", "][expr {[llength $kinds] > 1 ? " and " : ""}][lindex $kinds end]
    set wrong [lmap k $kinds {expr {$k in $suited ? [continue] : $k}}]
    if {[llength $wrong] == [llength $kinds]} { error "$head: the cell holds $held devices; $rule" }
    if {[llength $wrong]} { error "$head: the cell holds $held devices, which no one ring suits; $rule" }
}

proc dm::ring::option {arglist name} {
    set i [lsearch -exact $arglist $name]
    if {$i < 0 || $i % 2} { error "dm::ring: $name is required" }
    return [lindex $arglist [expr {$i + 1}]]
}

proc dm::ring::wrap {arglist} {
    set T $::dm::grid::track
    foreach {opt value} $arglist {
        if {$opt ni {-cell -polarity -net}} { error "dm::ring: unknown option '$opt' (known: -cell -polarity -net)" }
    }
    set cell [option $arglist -cell]
    set polarity [option $arglist -polarity]
    set net [option $arglist -net]
    if {$polarity ni {n p}} { error "dm::ring: -polarity '$polarity': must be n (p-tap ring) or p (n-tap ring)" }
    set mag [read_mag [file join $::dm::build::leafdir $cell.mag]]
    lassign [dict get $mag bbox] bx0 by0 bx1 by1
    foreach v [list $bx0 $by0 $bx1 $by1] {
        if {$v % $T} { error "dm::ring: -cell $cell: FIXED_BBOX $bx0 $by0 $bx1 $by1 is not on whole tracks" }
    }
    set names [lmap p [dict get $mag ports] {lindex $p 0}]
    if {$net ni $names} { error "dm::ring: -net '$net': the ring net must be a port of $cell (ports: $names)" }
    suit $cell $polarity
    set halo [dm::array::halo $polarity]
    set o [expr {($halo + $::dm::grid::ring_tracks + $::dm::grid::ring_gap_tracks) * $T}]
    set dx [expr {$o - $bx0}]
    set dy [expr {$o - $by0}]
    set W [expr {$bx1 - $bx0 + 2 * $o}]
    set H [expr {$by1 - $by0 + 2 * $o}]
    set x_ring0 [expr {$halo * $T}]
    set hv [expr {$::dm::grid::via / 2}]
    set hb [expr {$::dm::grid::bus / 2}]
    set pins {}
    set rects {}
    set vias {}
    set plain {}
    foreach p [dict get $mag ports] {
        lassign $p text a b c d
        set x [expr {($a + $c) / 2 + $dx}]
        set y [expr {($b + $d) / 2 + $dy}]
        lappend pins [list $text $x $y [expr {($c - $a) / 2}]]
        if {$text eq $net} {
            # the ring net's pin joins the ring's left side on met2
            set xv [expr {$x_ring0 + $T / 2}]
            lappend rects [list metal2 [expr {$xv - $hv - $::dm::grid::via_end}] [expr {$y - $hb}] $x [expr {$y + $hb}]]
            lappend vias [list $xv $y]
            lappend plain [expr {$y / $T}]
        }
    }
    set obs [lmap r [dict get $mag metal2] {
        lassign $r a b c d
        list metal2 [expr {$a + $dx}] [expr {$b + $dy}] [expr {$c + $dx}] [expr {$d + $dy}]
    }]
    set ring [dict create net $net polarity $polarity x0 $x_ring0 y0 $x_ring0 \
        nx [expr {($W - 2 * $x_ring0) / $T}] ny [expr {($H - 2 * $x_ring0) / $T}] plain_rows $plain]
    set name "dm_ring_${polarity}_[string map {dm_ {}} $cell]_net$net"
    set f [open [file join $::dm::build::leafdir $cell.spice]]
    set sub [read $f]
    close $f
    set spice "* $name: guard ring around $cell, written by lib/views.tcl from the plan that lib/magic.tcl draws (make).\n"
    append spice "* pattern: -cell $cell -polarity $polarity -net $net\n$sub"
    append spice ".subckt $name [join $names { }]\nX0 [join [child_nodes $cell $sub $names $net] { }] $cell\n.ends $name\n"
    return [dict create name $name kind "guard ring" polarity $polarity W $W H $H \
        insts [list [list $cell $dx $dy W]] rects $rects vias $vias pins $pins taps {} obs $obs ports $names \
        ring $ring devices {} rows {} units {} pattern "-cell $cell -polarity $polarity -net $net" \
        nwell [expr {$polarity eq "p"}] spice $spice]
}
