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

proc dm::cascode::plan {arglist} {
    lassign [dm::mirror::take_polarity $arglist] polarity rest
    lassign [take $rest -vb] vbtext rest
    lassign [vb $vbtext] vp vs
    set base [dm::pattern::parse $rest]
    set branches [dict get $base devices]
    foreach dev $branches {
        if {[dict get $dev ser] != 1} {
            error "dm::cascode: -ratio '[dm::pattern::ratio_text $base]': a branch is parallel units only; series units belong to -vb"
        }
    }
    set counts [lmap dev $branches {dict get $dev par}]
    set ratio "[join $counts :]:[join $counts :]:$vp/$vs"
    set derived [list -ratio $ratio -order [dict get $base order] -dummies [dict get $base dummies] -rows [dict get $base rows]]
    set pat [dm::pattern::parse $derived]
    set rows [dm::pattern::place $pat]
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
