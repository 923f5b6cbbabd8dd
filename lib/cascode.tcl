# lib/cascode.tcl: the wide-swing cascode mirror, a recipe over the array engine.
# Reference documents: "Current mirrors and bias circuits: current replication, cascode and start-up circuits",
# section 4 (wide-swing cascode, Vout,min about 2 Vov); lecture slides "Current mirrors and reference sources",
# part 1, the low-voltage cascode mirror (Vb from a diode of (W/L)/4 or, in practice, (W/L)/5).
#
# Ports: IIN (reference input), IB (bias current input; the Vb diode's drain and the cascode gate net),
#        OUT1..OUTk (outputs), S (sources of the bottom devices and of the Vb diode), B (body and ring net).
# Devices, all in one matched array of one unit W/L, all gates one way:
#   bottom_i  (branch i's lower device): drain X_i, gate IIN, source S
#   casc_i    (branch i's cascode):      drain IIN (i = 0) or OUT_i, gate IB, source X_i
#   vb        (the Vb diode, p/s from -vb): drain IB, gate IB, source S, s units in series per string
# Branch 0 is the reference: the gate of every bottom device is IIN, the drain of the reference cascode,
# which keeps the bottom devices at Vds = Vb - Vgs(cascode) (the low-voltage, wide-swing connection).
# -ratio lists the units of each branch (bottom and cascode alike), reference first; -vb gives the Vb diode as
# p/s: p parallel strings of s series units (1/4 is W/L of one unit over 4).
namespace eval dm::cascode {}

# Take one option and its value out of an argument list; refuse it missing or given twice.
proc dm::cascode::take {arglist option} {
    set hits [lsearch -all -exact $arglist $option]
    set hits [lmap h $hits {expr {$h % 2 ? [continue] : $h}}]
    if {[llength $hits] == 0} { error "dm::cascode: $option is required" }
    if {[llength $hits] > 1} { error "dm::cascode: $option is given twice" }
    set i [lindex $hits 0]
    return [list [lindex $arglist [expr {$i + 1}]] [lreplace $arglist $i [expr {$i + 1}]]]
}

# The Vb diode: p/s with whole numbers p >= 1 and s >= 2 (a series string, below the unit's W/L).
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
