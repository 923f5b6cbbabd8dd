namespace eval dm::diffpair {
    variable options {-polarity -ratio -order -dummies -rows -tail}
}

# One option out of the list. NEED, where given, is the rule that a missing option breaks; without it the
# option may be left out and "" is returned.
proc dm::diffpair::take {arglist option {need ""}} {
    set hits [lmap h [lsearch -all -exact $arglist $option] {expr {$h % 2 ? [continue] : $h}}]
    if {[llength $hits] > 1} { error "dm::diffpair: $option is given twice" }
    if {[llength $hits] == 0} {
        if {$need eq ""} { return [list "" $arglist] }
        error "dm::diffpair: $option is required: $need"
    }
    set i [lindex $hits 0]
    return [list [lindex $arglist [expr {$i + 1}]] [lreplace $arglist $i [expr {$i + 1}]]]
}

# options known, each with a value
proc dm::diffpair::check_options {arglist} {
    variable options
    if {[catch {llength $arglist} n]} { error "dm::diffpair: the option list is not a Tcl list: $n" }
    if {$n % 2} { error "dm::diffpair: option '[lindex $arglist end]' has no value" }
    foreach {opt value} $arglist {
        if {$opt ni $options} { error "dm::diffpair: unknown option '$opt'; accepted: $options" }
    }
}

# the two input devices of -ratio
proc dm::diffpair::inputs {base} {
    set text [dm::pattern::ratio_text $base]
    set devices [dict get $base devices]
    if {[llength $devices] != 2} {
        error "dm::diffpair: -ratio '$text': a differential pair has two input devices, a:b, got [llength $devices]"
    }
    foreach dev $devices {
        if {[dict get $dev ser] != 1} {
            error "dm::diffpair: -ratio '$text': an input device is parallel units only, with no series strings"
        }
    }
}

# The tail joins the placement as device 2 after the input devices have passed their own rule, so a pattern
# that then fails is the tail's, and the message names -tail. The pattern drops the -ratio text as given, which
# names the input devices only, so that the rule's counts are read against the ratio with the tail.
proc dm::diffpair::with_tail {base text} {
    set t [dm::pattern::whole "-tail '$text'" "the tail's unit count" $text]
    set where "-ratio '[dm::pattern::ratio_text $base]' -order [dict get $base order] -rows [dict get $base rows]"
    dm::pattern::check_[dict get $base order] $base $where
    set pat [dict remove $base given]
    dict lappend pat devices [dict create par $t ser 1 units $t]
    set full "-ratio '[dm::pattern::ratio_text $pat]' -order [dict get $pat order] -rows [dict get $pat rows]"
    if {[catch {dm::pattern::check $pat} msg]} {
        set rule [string map [list "dm::pattern: $full: " ""] $msg]
        set pair [tcl::mathop::+ {*}[dm::pattern::units $base]]
        error "dm::diffpair: -tail '$text' cannot be placed with $where (the tail is device 2 of\
            -ratio '[dm::pattern::ratio_text $pat]', after the pair's $pair units): $rule"
    }
    return $pat
}

proc dm::diffpair::plan {arglist} {
    check_options $arglist
    lassign [take $arglist -polarity "n (nfet input devices) or p (pfet)"] polarity rest
    if {$polarity ni {n p}} { error "dm::diffpair: -polarity '$polarity': must be n or p" }
    lassign [take $rest -tail] tail rest
    set base [dm::pattern::values $rest]
    inputs $base
    if {$tail eq ""} {
        dm::pattern::check $base
        set pat $base
    } else {
        set pat [with_tail $base $tail]
    }
    set rows [dm::pattern::place $pat {{0 1}}]

    set devices [dict create \
        0 [dict create d DP g INP s S ser 1] \
        1 [dict create d DN g INN s S ser 1]]
    set ports {INP INN DP DN S B}
    set field ""
    if {$tail ne ""} {
        dict set devices 2 [dict create d S g TAIL s B ser 1]
        lappend ports TAIL
        set field _t[lindex [dm::pattern::units $pat] 2]
    }
    set name "dm_diffpair_${polarity}_[dm::pattern::ratio_name $base]${field}_[dict get $base order]"
    append name _r[dict get $base rows]_d[dict get $base dummies]
    return [dm::array::plan [dict create name $name polarity $polarity rows $rows devices $devices \
        ports $ports ring_net B pattern "-polarity $polarity [expr {$tail ne "" ? "-tail $tail " : ""}]$rest" \
        kind "differential pair"]]
}
