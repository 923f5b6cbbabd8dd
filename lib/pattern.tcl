package require Tcl 8.6

namespace eval dm::pattern {
    # core options, 1 when required
    variable core {-ratio 1 -order 1 -dummies 1 -rows 0}
    # default rows per order
    variable default_rows {cc 2 id 1}
    # name suffix per flag option
    variable suffix {-split_source ss}
}

# whole count of 1 or more
proc dm::pattern::whole {where noun value {label ""}} {
    set head "dm::pattern: $where: $noun must be a whole number >= 1;\
        $label'$value'"
    if {[regexp {^-?0+$} $value]} {
        error "$head is zero"
    }
    if {[regexp {^-[0-9]+$} $value]} {
        error "$head is negative"
    }
    if {![regexp {^[0-9]+$} $value]} {
        error "$head is not a whole number"
    }
    return [expr {[string trimleft $value 0] + 0}]
}

# one ratio entry
proc dm::pattern::entry {text where index} {
    set label "entry $index: "
    if {$text eq ""} {
        error "dm::pattern: $where: entry $index is empty"
    }
    set parts [split $text /]
    if {[llength $parts] == 1} {
        set par [whole $where "a unit count" $text $label]
        set ser 1
    } elseif {[llength $parts] == 2} {
        lassign $parts p s
        set label "entry $index '$text': "
        set par [whole $where "a parallel count" $p $label]
        set ser [whole $where "a series count" $s $label]
    } else {
        error "dm::pattern: $where: entry $index '$text' is neither N\
            (parallel units) nor p/s (p parallel strings of s series units)"
    }
    return [dict create par $par ser $ser units [expr {$par * $ser}]]
}

# ratio to devices
proc dm::pattern::ratio {text {least 2}} {
    set where "-ratio '$text'"
    if {$text eq ""} {
        error "dm::pattern: $where: the ratio is empty; give one unit count\
            per device, e.g. 1:4"
    }
    set devices {}
    set index 0
    foreach item [split $text :] {
        lappend devices [entry $item $where [incr index]]
    }
    if {[llength $devices] < $least} {
        error "dm::pattern: $where: a matched array needs at least $least\
            devices, got [llength $devices]"
    }
    return $devices
}

# devices to ratio text
proc dm::pattern::ratio_text {pat} {
    set parts {}
    foreach dev [dict get $pat devices] {
        if {[dict get $dev ser] == 1} {
            lappend parts [dict get $dev par]
        } else {
            lappend parts [dict get $dev par]/[dict get $dev ser]
        }
    }
    return [join $parts :]
}

# option list to dict
proc dm::pattern::pairs {arglist allowed} {
    variable core
    if {[catch {llength $arglist} n]} {
        error "dm::pattern: the option list is not a Tcl list: $n"
    }
    if {$n % 2} {
        error "dm::pattern: option '[lindex $arglist end]' has no value"
    }
    set known [concat [dict keys $core] $allowed]
    set given [dict create]
    foreach {opt value} $arglist {
        if {$opt ni $known} {
            error "dm::pattern: unknown option '$opt' (given '$value');\
                accepted: $known"
        }
        if {[dict exists $given $opt]} {
            error "dm::pattern: option $opt is given twice"
        }
        dict set given $opt $value
    }
    set missing {}
    dict for {opt required} $core {
        if {$required && ![dict exists $given $opt]} {
            lappend missing $opt
        }
    }
    if {[llength $missing]} {
        error "dm::pattern: missing required option(s): $missing"
    }
    return $given
}

# order value
proc dm::pattern::order {text} {
    if {$text ni {cc id}} {
        error "dm::pattern: -order '$text': the order must be cc\
            (common-centroid) or id (interdigitated)"
    }
    return $text
}

# extra flag options
proc dm::pattern::extras {given} {
    variable core
    variable suffix
    set options [dict create]
    dict for {opt value} $given {
        if {[dict exists $core $opt]} continue
        if {[dict exists $suffix $opt] && $value ni {0 1}} {
            error "dm::pattern: $opt '$value': a flag must be 0 or 1"
        }
        dict set options $opt $value
    }
    return $options
}

# argument list to pattern, checked; LEAST is the fewest devices a primitive takes
proc dm::pattern::parse {arglist {allowed {}} {least 2}} {
    set pat [values $arglist $allowed $least]
    check $pat
    return $pat
}

# argument list to pattern, values only
proc dm::pattern::values {arglist {allowed {}} {least 2}} {
    variable default_rows
    set allowed [lmap a $allowed {
        expr {[string match -* $a] ? $a : "-$a"}
    }]
    set given [pairs $arglist $allowed]
    set pat [dict create]
    dict set pat devices [ratio [dict get $given -ratio] $least]
    dict set pat given [dict get $given -ratio]
    dict set pat order [order [dict get $given -order]]
    dict set pat dummies [whole "-dummies '[dict get $given -dummies]'" \
        "the dummy count" [dict get $given -dummies]]
    if {[dict exists $given -rows]} {
        dict set pat rows [whole "-rows '[dict get $given -rows]'" \
            "the row count" [dict get $given -rows]]
    } else {
        dict set pat rows [dict get $default_rows [dict get $pat order]]
    }
    dict set pat options [extras $given]
    return $pat
}

# units per device
proc dm::pattern::units {pat} {
    lmap dev [dict get $pat devices] {dict get $dev units}
}

# device indices
proc dm::pattern::indices {n} {
    set out {}
    for {set k 0} {$k < $n} {incr k} {lappend out $k}
    return $out
}

# devices of odd count
proc dm::pattern::odd {counts} {
    set out {}
    set k 0
    foreach c $counts {
        if {$c % 2} {lappend out $k}
        incr k
    }
    return $out
}

# centroid feasibility
proc dm::pattern::check {pat} {
    set text [expr {[dict exists $pat given] ? [dict get $pat given] : [ratio_text $pat]}]
    set where "-ratio '$text' -order [dict get $pat order]\
        -rows [dict get $pat rows]"
    check_[dict get $pat order] $pat $where
    fill $pat $where
}

# rows filled exactly
proc dm::pattern::fill {pat where} {
    set n [tcl::mathop::+ {*}[units $pat]]
    set r [dict get $pat rows]
    if {$n % $r} {
        error "dm::pattern: $where: $n units do not fill $r rows;\
            the unit total must divide by the row count"
    }
}

# common-centroid rules
proc dm::pattern::check_cc {pat where} {
    set r [dict get $pat rows]
    if {$r < 2} {
        error "dm::pattern: $where: common-centroid order (cc) needs at\
            least 2 rows, got $r"
    }
    set counts [units $pat]
    set odd [odd $counts]
    if {[llength $odd] > 1} {
        lassign $odd a b
        error "dm::pattern: $where: devices $a and $b have odd unit counts\
            ([lindex $counts $a] and [lindex $counts $b]) and cannot share\
            a centroid: the array has at most one centre site, so at most\
            one device may be odd"
    }
    if {[llength $odd] == 1 && $r % 2 == 0} {
        set a [lindex $odd 0]
        error "dm::pattern: $where: device $a has an odd unit count\
            ([lindex $counts $a]) and needs the centre site, which $r rows\
            do not have (the row count and the row length must both be odd)"
    }
}

# Interdigitated rows hold the same count of each device, and at most one device of odd count, which takes
# the row's middle.
proc dm::pattern::check_id {pat where} {
    set r [dict get $pat rows]
    set counts [units $pat]
    fill $pat $where
    set k 0
    foreach c $counts {
        if {$c % $r} {
            error "dm::pattern: $where: device $k has $c units, which do\
                not divide by $r rows; interdigitated order (id) puts the\
                same number of units of each device in every row"
        }
        incr k
    }
    set per [lmap c $counts {expr {$c / $r}}]
    set odd [odd $per]
    if {[llength $odd] < 2} return
    if {[lsort -unique $per] eq {1}} {
        error "dm::pattern: $where: with one unit of each device per row,\
            the units cannot share a centroid: a mirrored row has one\
            middle site"
    }
    lassign $odd a b
    error "dm::pattern: $where: devices $a and $b have odd unit counts per\
        row ([lindex $per $a] and [lindex $per $b]) and cannot share a\
        centroid: a mirrored row has one middle site, so at most one device\
        may be odd per row"
}

# Even spread of devices: COUNTS[k] picks of device k, interleaved so that
# device k's j-th pick lands near (j + 1/2) / COUNTS[k] of the sequence.
# Integer comparison; ties go to the lower index.
proc dm::pattern::spread {counts} {
    set given [lrepeat [llength $counts] 0]
    set seq {}
    set total [tcl::mathop::+ 0 {*}$counts]
    for {set t 0} {$t < $total} {incr t} {
        set best -1
        for {set k 0} {$k < [llength $counts]} {incr k} {
            set c [lindex $counts $k]
            set g [lindex $given $k]
            if {$g >= $c} continue
            if {$best < 0 || (2*$g + 1) * $cb < (2*$gb + 1) * $c} {
                lassign [list $k $c $g] best cb gb
            }
        }
        lappend seq $best
        lset given $best [expr {$gb + 1}]
    }
    return $seq
}

# mirrored row
proc dm::pattern::mirrored_row {counts} {
    set half [spread [lmap c $counts {expr {$c / 2}}]]
    return [concat $half [odd $counts] [lreverse $half]]
}

# interdigitated rows
proc dm::pattern::inner_id {counts r} {
    set row [mirrored_row [lmap c $counts {expr {$c / $r}}]]
    return [lrepeat $r $row]
}

# Common-centroid inner rows: mirrored pairs (x,y) and (L-1-x, R-1-y) take
# the spread sequence in snake order over the lower half of the array; the
# odd device, if any, takes the centre site.
proc dm::pattern::inner_cc {counts r} {
    set n [tcl::mathop::+ {*}$counts]
    set l [expr {$n / $r}]
    set seq [spread [lmap c $counts {expr {$c / 2}}]]
    set grid [lrepeat $r [lrepeat $l {}]]
    set i 0
    for {set y 0} {$y < $r} {incr y} {
        for {set j 0} {$j < $l} {incr j} {
            set x [expr {$y % 2 ? $l - 1 - $j : $j}]
            if {2 * ($y * $l + $x) >= $n - 1} continue
            set dev [lindex $seq $i]
            incr i
            lset grid $y $x $dev
            lset grid [expr {$r - 1 - $y}] [expr {$l - 1 - $x}] $dev
        }
    }
    foreach a [odd $counts] {
        lset grid [expr {($r - 1) / 2}] [expr {($l - 1) / 2}] $a
    }
    return $grid
}

# rows against counts and dummies
proc dm::pattern::check_rows {rows counts d} {
    set len [llength [lindex $rows 0]]
    foreach row $rows {
        set inner [lrange $row $d end-$d]
        if {[llength $row] != $len || "D" in $inner
                || [lrange $row 0 $d-1] ne [lrepeat $d D]
                || [lrange $row end-[expr {$d - 1}] end] ne [lrepeat $d D]} {
            error "dm::pattern: place: internal: bad row '$row'"
        }
    }
    set got [lmap k [indices [llength $counts]] {
        llength [lsearch -all -exact [concat {*}$rows] $k]
    }]
    if {$got ne $counts} {
        error "dm::pattern: place: internal: unit counts $got, asked $counts"
    }
}

# Pattern to rows, bottom first. GROUPS lists the partner groups that must share a centroid, by device index;
# by default every device is a partner of every other.
proc dm::pattern::place {pat {groups {}}} {
    check $pat
    set counts [units $pat]
    set r [dict get $pat rows]
    set d [dict get $pat dummies]
    set pad [lrepeat $d D]
    set rows [lmap row [inner_[dict get $pat order] $counts $r] {
        concat $pad $row $pad
    }]
    check_rows $rows $counts $d
    if {[llength $counts] == 1} {
        centred $rows
    } else {
        if {![llength $groups]} {
            set groups [list [indices [llength $counts]]]
        }
        prove $rows $groups
    }
    return $rows
}

# A lone device has no partner: its centroid must be the centre of the whole grid, dummies included, so that it
# sits in the middle of its rows and of its guard ring.
proc dm::pattern::centred {rows} {
    set c [centroids $rows]
    if {[dict size $c] != 1} {
        error "dm::pattern: centred: [dict size $c] devices in the rows, not one"
    }
    lassign [dict get $c [lindex [dict keys $c] 0]] sx sy n
    set len [llength [lindex $rows 0]]
    set r [llength $rows]
    foreach axis {x y} s [list $sx $sy] span [list [expr {$len - 1}] [expr {$r - 1}]] {
        if {2 * $s != $n * $span} {
            error "dm::pattern: centred: the device's $axis centroid\
                $s/$n is not the grid's centre $span/2"
        }
    }
    return $c
}

# exact centroid sums
proc dm::pattern::centroids {rows} {
    set acc [dict create]
    set y 0
    foreach row $rows {
        set x 0
        foreach t $row {
            if {$t ne "D"} {
                if {![regexp {^(0|[1-9][0-9]*)$} $t]} {
                    error "dm::pattern: centroids: row $y position $x:\
                        token '$t' is neither a device index nor D"
                }
                dict lappend acc $t $x $y
            }
            incr x
        }
        incr y
    }
    set out [dict create]
    foreach k [lsort -integer [dict keys $acc]] {
        set sx 0
        set sy 0
        foreach {x y} [dict get $acc $k] {
            incr sx $x
            incr sy $y
        }
        dict set out $k [list $sx $sy [expr {[llength [dict get $acc $k]] / 2}]]
    }
    return $out
}

# one partner pair
proc dm::pattern::same {c a b} {
    lassign [dict get $c $a] xa ya na
    lassign [dict get $c $b] xb yb nb
    foreach axis {x y} sa [list $xa $ya] sb [list $xb $yb] {
        if {$sa * $nb != $sb * $na} {
            error "dm::pattern: prove: devices $a and $b do not share a\
                centroid: $axis sum/count $sa/$na != $sb/$nb\
                ($sa*$nb = [expr {$sa * $nb}], $sb*$na = [expr {$sb * $na}])"
        }
    }
}

# Centroids are compared by exact cross-multiplication of the integer sums, never in floating point.
proc dm::pattern::prove {rows groups} {
    if {[llength $rows] == 0} {
        error "dm::pattern: prove: no rows given; nothing can be proven"
    }
    if {[llength $groups] == 0} {
        error "dm::pattern: prove: no partner group given; nothing would\
            be proven"
    }
    set c [centroids $rows]
    foreach group $groups {
        if {[llength $group] < 2} {
            error "dm::pattern: prove: partner group '$group' has fewer\
                than 2 devices; nothing would be proven"
        }
        if {[llength [lsort -unique $group]] != [llength $group]} {
            error "dm::pattern: prove: partner group '$group' names a\
                device twice"
        }
        foreach k $group {
            if {![dict exists $c $k]} {
                error "dm::pattern: prove: device '$k' of group '$group'\
                    has no unit in the rows"
            }
        }
        for {set i 0} {$i < [llength $group]} {incr i} {
            foreach b [lrange $group $i+1 end] {
                same $c [lindex $group $i] $b
            }
        }
    }
    return $c
}

# ratio part of a name
proc dm::pattern::ratio_name {pat} {
    string map {: x / s} [ratio_text $pat]
}

# option suffixes
proc dm::pattern::suffixes {pat} {
    variable suffix
    set out ""
    set options [dict get $pat options]
    foreach opt [lsort [dict keys $options]] {
        set value [dict get $options $opt]
        if {![dict exists $suffix $opt]} {
            error "dm::pattern: cell_name: option $opt has no cell-name\
                suffix; add it to dm::pattern::suffix"
        }
        if {$value ni {0 1}} {
            error "dm::pattern: cell_name: $opt '$value': a flag must be 0\
                or 1"
        }
        if {$value} {append out _[dict get $suffix $opt]}
    }
    return $out
}

# cell name
proc dm::pattern::cell_name {primitive polarity pat} {
    foreach {what text} [list primitive $primitive polarity $polarity] {
        if {![regexp {^[A-Za-z0-9_]+$} $text]} {
            error "dm::pattern: cell_name: $what '$text' may hold only\
                letters, digits and underscores"
        }
    }
    set name dm_${primitive}_${polarity}_[ratio_name $pat]
    append name _[dict get $pat order]_r[dict get $pat rows]
    append name _d[dict get $pat dummies] [suffixes $pat]
    return $name
}
