namespace eval dm::mirror {}

# split off -polarity
proc dm::mirror::take_polarity {arglist} {
    set i [lsearch -exact $arglist -polarity]
    if {$i < 0 || $i % 2} { error "dm::mirror: -polarity is required (n or p)" }
    set polarity [lindex $arglist [expr {$i + 1}]]
    if {$polarity ni {n p}} { error "dm::mirror: -polarity '$polarity': must be n or p" }
    return [list $polarity [lreplace $arglist $i [expr {$i + 1}]]]
}

proc dm::mirror::plan {arglist} {
    lassign [take_polarity $arglist] polarity rest
    set pat [dm::pattern::parse $rest {-split_source}]
    set rows [dm::pattern::place $pat]
    set split [expr {[dict exists $pat options -split_source] && [dict get $pat options -split_source]}]
    set ports {}
    set sources {}
    set devices [dict create]
    set i 0
    foreach dev [dict get $pat devices] {
        lappend ports D$i
        set s [expr {$split ? "S$i" : "S"}]
        if {$s ni $sources} { lappend sources $s }
        dict set devices $i [dict create s $s g D0 d D$i ser [dict get $dev ser]]
        incr i
    }
    lappend ports {*}$sources B
    set name [dm::pattern::cell_name mirror $polarity $pat]
    return [dm::array::plan [dict create name $name polarity $polarity rows $rows devices $devices \
        ports $ports ring_net B pattern "-polarity $polarity $rest" kind "ratioed mirror"]]
}
