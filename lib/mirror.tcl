# lib/mirror.tcl: the ratioed mirror, a recipe over the array engine.
# Ports: D0 (reference, diode-connected: its gate is D0), D1..Dk, S, B (body and guard-ring net).
# Every device's gate is D0; every source is S. n polarity sinks to S; p polarity mirrors it to VDD.
namespace eval dm::mirror {}

# Split -polarity off an argument list; the rest is the pattern argument.
proc dm::mirror::take_polarity {arglist} {
    set i [lsearch -exact $arglist -polarity]
    if {$i < 0 || $i % 2} { error "dm::mirror: -polarity is required (n or p)" }
    set polarity [lindex $arglist [expr {$i + 1}]]
    if {$polarity ni {n p}} { error "dm::mirror: -polarity '$polarity': must be n or p" }
    return [list $polarity [lreplace $arglist $i [expr {$i + 1}]]]
}

proc dm::mirror::plan {arglist} {
    lassign [take_polarity $arglist] polarity rest
    set pat [dm::pattern::parse $rest]
    set rows [dm::pattern::place $pat]
    set k [llength [dict get $pat devices]]
    set ports {}
    set devices [dict create]
    for {set i 0} {$i < $k} {incr i} {
        lappend ports D$i
        dict set devices $i [dict create s S g D0 d D$i]
    }
    lappend ports S B
    set name [dm::pattern::cell_name mirror $polarity $pat]
    return [dm::array::plan [dict create name $name polarity $polarity rows $rows devices $devices \
        ports $ports ring_net B pattern "-polarity $polarity $rest" kind "ratioed mirror"]]
}
