namespace eval dm::cascode {}

# take one option out
proc dm::cascode::take {arglist option} {
    set hits [lsearch -all -exact $arglist $option]
    set hits [lmap h $hits {expr {$h % 2 ? [continue] : $h}}]
    if {[llength $hits] == 0} { error "dm::cascode: $option is required" }
    if {[llength $hits] > 1} { error "dm::cascode: $option is given twice" }
    set i [lindex $hits 0]
    return [list [lindex $arglist [expr {$i + 1}]] [lreplace $arglist $i [expr {$i + 1}]]]
}

# Vb diode as p/s
proc dm::cascode::vb {text} {
    if {![regexp {^([0-9]+)/([0-9]+)$} $text -> p s] || $p < 1 || $s < 2} {
        error "dm::cascode: -vb '$text': the Vb diode must be p/s, p >= 1 parallel strings of s >= 2 whole series units (e.g. 1/4, 1/5)"
    }
    return [list [scan $p %d] [scan $s %d]]
}

# a branch by its role
proc dm::cascode::branch {i} {
    return [expr {$i == 0 ? "the reference branch" : "output $i"}]
}

# unit count in words
proc dm::cascode::unit_text {n} {
    return [expr {$n == 1 ? "1 unit" : "$n units"}]
}

# Rows, fill and centroid rules, judged on the units that the engine places: each branch twice (bottom and
# cascode) and the Vb diode. GIVEN holds the user's -ratio, -vb, -order and -rows.
proc dm::cascode::check {given counts vb} {
    set k [llength $counts]
    set order [dict get $given -order]
    set rows [dict get $given -rows]
    set ratio [dict get $given -ratio]
    set vbtext [dict get $given -vb]
    set total [expr {2 * [tcl::mathop::+ {*}$counts] + $vb}]

    # common centroid
    if {$order eq "cc"} {
        if {$rows < 2} {
            error "dm::cascode: -rows $rows with -order cc: a common-centroid array needs at least 2 rows"
        }
        for {set i 0} {$i < $k} {incr i} {
            set c [lindex $counts $i]
            if {$c % 2} {
                error "dm::cascode: -ratio '$ratio' with -order cc: [branch $i] has [unit_text $c], an odd count, so\
                    its bottom and its cascode would both need the one centre site of the array; every branch needs\
                    an even unit count"
            }
        }
        if {$vb % 2 && $rows % 2 == 0} {
            error "dm::cascode: -vb '$vbtext' with -order cc -rows $rows: the Vb diode has $vb units, an odd count,\
                and needs the centre site, which an even row count does not have"
        }
    }

    # rows filled
    if {$total % $rows} {
        error "dm::cascode: -rows $rows with -ratio '$ratio' -vb '$vbtext': the cell places $total units (the\
            branches [join $counts " + "] twice, bottom and cascode, and $vb of the Vb diode), which do not fill\
            $rows rows; the unit total must divide by the row count"
    }

    # interdigitated rows
    if {$order eq "id"} {
        for {set i 0} {$i < $k} {incr i} {
            set c [lindex $counts $i]
            if {$c % $rows} {
                error "dm::cascode: -ratio '$ratio' with -order id -rows $rows: [branch $i] has [unit_text $c],\
                    which do not divide by $rows rows; interdigitated order puts the same number of units of each\
                    device in every row"
            }
        }
        for {set i 0} {$i < $k} {incr i} {
            set per [expr {[lindex $counts $i] / $rows}]
            if {$per % 2} {
                error "dm::cascode: -ratio '$ratio' with -order id -rows $rows: [branch $i] has [unit_text $per]\
                    a row, an odd count, so its bottom and its cascode would both need the one middle site of each\
                    mirrored row; every branch needs an even unit count a row"
            }
        }
    }
}

proc dm::cascode::plan {arglist} {
    lassign [dm::mirror::take_polarity $arglist] polarity rest
    lassign [take $rest -vb] vbtext rest
    lassign [vb $vbtext] vp vs
    set base [dm::pattern::values $rest]
    set branches [dict get $base devices]
    foreach dev $branches {
        if {[dict get $dev ser] != 1} {
            error "dm::cascode: -ratio '[dict get $base given]': a branch is parallel units only; series units belong to -vb"
        }
    }
    set counts [lmap dev $branches {dict get $dev par}]
    set given [dict create -ratio [dict get $base given] -vb $vbtext -order [dict get $base order] \
        -rows [dict get $base rows]]
    check $given $counts [expr {$vp * $vs}]

    # one pattern of the branches, their cascodes and the Vb diode
    set ratio "[join $counts :]:[join $counts :]:$vp/$vs"
    set derived [list -ratio $ratio -order [dict get $base order] -dummies [dict get $base dummies] -rows [dict get $base rows]]
    set rows [dm::pattern::place [dm::pattern::parse $derived]]
    set k [llength $counts]
    set devices [dict create]
    set ports [list IIN IB]
    for {set i 0} {$i < $k} {incr i} {
        set out [expr {$i == 0 ? "IIN" : "OUT$i"}]
        if {$i > 0} { lappend ports $out }
        dict set devices $i [dict create d X$i g IIN s S ser 1]
        dict set devices [expr {$k + $i}] [dict create d $out g IB s X$i ser 1]
    }
    dict set devices [expr {2 * $k}] [dict create d IB g IB s S ser $vs]
    lappend ports S B
    set name "dm_cascode_${polarity}_[dm::pattern::ratio_name $base]_vb${vp}s${vs}_[dict get $base order]_r[dict get $base rows]_d[dict get $base dummies]"
    return [dm::array::plan [dict create name $name polarity $polarity rows $rows devices $devices \
        ports $ports ring_net B pattern "-polarity $polarity -vb $vbtext $rest" kind "wide-swing cascode mirror"]]
}
