namespace eval dm::pair {}

proc dm::pair::plan {arglist} {
    foreach {opt value} $arglist {
        if {$opt ni {-a -b -side}} { error "dm::pair: unknown option '$opt' (known: -a -b -side)" }
        set o($opt) $value
    }
    foreach opt {-a -b -side} {
        if {![info exists o($opt)]} { error "dm::pair: $opt is required" }
    }
    if {$o(-side) ni {right top}} { error "dm::pair: -side '$o(-side)': must be right (side by side) or top (stacked)" }
    set a [dm::cases::plan_of $o(-a)]
    set b [dm::cases::plan_of $o(-b)]
    set dx [expr {$o(-side) eq "right" ? [dict get $a W] : 0}]
    set dy [expr {$o(-side) eq "top" ? [dict get $a H] : 0}]
    set W [expr {$o(-side) eq "right" ? $dx + [dict get $b W] : max([dict get $a W], [dict get $b W])}]
    set H [expr {$o(-side) eq "top" ? $dy + [dict get $b H] : max([dict get $a H], [dict get $b H])}]
    # Two cells of one polarity share their body, so their ring nets become one port, AB_<A's ring net>.
    set joined [expr {[dict get $a polarity] eq [dict get $b polarity]}]
    set body "AB_[dict get $a ring net]"
    set pins {}
    set obs {}
    set ports {}
    set map [dict create]
    foreach {tag sub x y} [list A $a 0 0 B $b $dx $dy] {
        foreach p [dict get $sub ports] {
            set outer [expr {$joined && $p eq [dict get $sub ring net] ? $body : "${tag}_$p"}]
            dict set map $tag $p $outer
            if {$outer ni $ports} { lappend ports $outer }
        }
        foreach p [dict get $sub pins] {
            lassign $p net px py h
            lappend pins [list [dict get $map $tag $net] [expr {$px + $x}] [expr {$py + $y}] $h]
        }
        foreach r [concat [dict get $sub rects] [expr {[dict exists $sub obs] ? [dict get $sub obs] : {}}]] {
            lassign $r layer x0 y0 x1 y1
            if {$layer eq "metal2"} { lappend obs [list metal2 [expr {$x0 + $x}] [expr {$y0 + $y}] [expr {$x1 + $x}] [expr {$y1 + $y}]] }
        }
    }
    set name "dm_pair_$o(-side)_[string map {dm_ {}} $o(-a)]_[string map {dm_ {}} $o(-b)]"
    set spice "* $name: $o(-a) and $o(-b) abutted ($o(-side)), written by lib/views.tcl from the plan that lib/magic.tcl draws (make).\n"
    append spice [dm::views::spice $a]
    if {$o(-b) ne $o(-a)} { append spice [dm::views::spice $b] }
    append spice ".subckt $name [join $ports { }]\n"
    append spice "XA [join [lmap p [dict get $a ports] {dict get $map A $p}] { }] $o(-a)\n"
    append spice "XB [join [lmap p [dict get $b ports] {dict get $map B $p}] { }] $o(-b)\n.ends $name\n"
    return [dict create name $name kind "abutted pair" polarity [dict get $a polarity] W $W H $H \
        insts [list [list $o(-a) 0 0 A] [list $o(-b) $dx $dy B]] subplans [list $a $b] rects {} vias {} \
        pins $pins taps {} obs $obs ports $ports ring {} devices {} rows {} units {} \
        pattern "-a $o(-a) -b $o(-b) -side $o(-side)" nwell 0 spice $spice]
}
