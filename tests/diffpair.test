package require tcltest
namespace import ::tcltest::*

namespace eval dm::dptest {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable tmp [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] dm-dptest-[pid]]
    variable magicrc [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    variable good "case dm_diffpair_n_2x2_cc_r2_d1 diffpair -polarity n -ratio 2:2 -order cc -dummies 1\n"
}
foreach f {tech/grid.tcl lib/pattern.tcl lib/array.tcl lib/ring.tcl lib/mirror.tcl lib/cascode.tcl lib/diffpair.tcl lib/pair.tcl lib/views.tcl lib/cases.tcl} {
    source [file join $dm::dptest::root $f]
}

# devices of a plan's units as {token d g s}, dummies left out
proc dm::dptest::unit_nets {plan} {
    set out {}
    foreach u [dict get $plan units] {
        if {[dict get $u token] ne "D"} { lappend out [list [dict get $u token] [dict get $u d] [dict get $u g] [dict get $u s]] }
    }
    return [lsort -unique $out]
}

# generator run on a cases text; returns {exit-code output}
proc dm::dptest::build {name cases} {
    variable root
    variable tmp
    variable magicrc
    set dir [file join $tmp $name]
    file mkdir $dir
    set f [open [file join $dir cases.tcl] w]
    puts -nonewline $f $cases
    close $f
    set env_list [list DM_BUILD=[file join $dir build] DM_CASES=[file join $dir cases.tcl] DM_CELLS= DM_LEAF=]
    set code [catch {exec env {*}$env_list magic -dnull -noconsole -rcfile $magicrc [file join $root lib build.tcl] \
        </dev/null 2>@1} out opts]
    set status 0
    if {$code} {
        set ec [dict get $opts -errorcode]
        set status [expr {[lindex $ec 0] eq "CHILDSTATUS" ? [lindex $ec 2] : "error:[lindex $ec 0]"}]
    }
    return [list $status $out]
}

# every file under a build folder with its size
proc dm::dptest::snapshot {name} {
    variable tmp
    set out {}
    foreach f [lsort [glob -nocomplain -directory [file join $tmp $name build] -types f gds/* gds/.* views/*/* views/*/.*]] {
        lappend out [file tail $f] [file size $f]
    }
    return $out
}

test diffpair-ports-and-nets {input device A: INP, DP, S; device B: INN, DN, S; body and ring B} -body {
    set p [dm::diffpair::plan {-polarity n -ratio 4:4 -order cc -dummies 2}]
    list [dict get $p name] [dict get $p ports] [dict get $p ring net] [dm::dptest::unit_nets $p] [dict get $p rows]
} -result {dm_diffpair_n_4x4_cc_r2_d2 {INP INN DP DN S B} B {{0 DP INP S} {1 DN INN S}} {{D D 0 1 0 1 D D} {D D 1 0 1 0 D D}}}

test diffpair-tail {a tail of N units: gate TAIL, drain S, source B; TAIL is the last port; _tN in the name} -body {
    set p [dm::diffpair::plan {-polarity p -ratio 8:8 -tail 4 -order cc -dummies 1}]
    list [dict get $p name] [dict get $p ports] [dm::dptest::unit_nets $p] [dict get $p pattern]
} -result {dm_diffpair_p_8x8_t4_cc_r2_d1 {INP INN DP DN S B TAIL} {{0 DP INP S} {1 DN INN S} {2 S TAIL B}} {-polarity p -tail 4 -ratio 8:8 -order cc -dummies 1}}

test diffpair-id-rows {interdigitated over two rows: every row mirrored, each input device half its units a row} -body {
    dict get [dm::diffpair::plan {-polarity n -ratio 8:8 -order id -rows 2 -dummies 2}] rows
} -result {{D D 0 1 0 1 1 0 1 0 D D} {D D 0 1 0 1 1 0 1 0 D D}}

test diffpair-tail-in-id-row {an odd tail count per row takes the middle of an interdigitated row} -body {
    dict get [dm::diffpair::plan {-polarity n -ratio 2:2 -tail 1 -order id -dummies 1}] rows
} -result {{D 0 1 2 1 0 D}}

# The proof holds the input devices to one centroid and leaves the tail out of it, as checks/layout.py does.
test diffpair-proof-leaves-the-tail-out {a tail off the pair's centre passes the pair's proof, and fails a proof that counts it} -body {
    set rows {{D 2 0 1 1 0 D}}
    list [catch {dm::pattern::prove $rows {{0 1}}}] [catch {dm::pattern::prove $rows {{0 1 2}}} msg] $msg
} -result {0 1 {dm::pattern: prove: devices 0 and 2 do not share a centroid: x sum/count 7/2 != 1/1 (7*1 = 7, 1*2 = 2)}}

test diffpair-every-case-builds-its-name {each differential pair case of tests/cases/cases.tcl plans the cell it names} -body {
    set bad {}
    set n 0
    foreach c [dm::cases::read [file join $dm::dptest::root tests cases cases.tcl]] {
        lassign $c name primitive arglist
        if {$primitive ne "diffpair"} continue
        incr n
        set got [dict get [dm::cases::plan $primitive $arglist] name]
        if {$got ne $name} { lappend bad "$name builds $got" }
    }
    list $n $bad
} -result {12 {}}

# Bad input: each refusal names the argument, the value given and the rule.
foreach {tname script words} {
    odd-cc {dm::diffpair::plan {-polarity n -ratio 3:3 -order cc -rows 3 -dummies 1}}
        {*-ratio '3:3' -order cc -rows 3: devices 0 and 1 have odd unit counts (3 and 3) and cannot share a centroid*}
    odd-cc-even-rows {dm::diffpair::plan {-polarity n -ratio 3:4 -order cc -dummies 1}}
        {*-ratio '3:4' -order cc -rows 2: device 0 has an odd unit count (3) and needs the centre site, which 2 rows do not have*}
    odd-id {dm::diffpair::plan {-polarity n -ratio 3:3 -order id -dummies 1}}
        {*-ratio '3:3' -order id -rows 1: devices 0 and 1 have odd unit counts per row (3 and 3) and cannot share a centroid*}
    tail-cc-centre {dm::diffpair::plan {-polarity n -ratio 4:4 -order cc -dummies 1 -tail 3}}
        {dm::diffpair: -tail '3' cannot be placed with -ratio '4:4' -order cc -rows 2 *: device 2 has an odd unit count (3) and needs the centre site, which 2 rows do not have*}
    tail-cc-fill {dm::diffpair::plan {-polarity n -ratio 4:4 -order cc -rows 3 -dummies 1 -tail 2}}
        {dm::diffpair: -tail '2' cannot be placed with -ratio '4:4' -order cc -rows 3 *: 10 units do not fill 3 rows*}
    tail-id-rows {dm::diffpair::plan {-polarity n -ratio 4:4 -order id -rows 2 -dummies 1 -tail 3}}
        {dm::diffpair: -tail '3' cannot be placed with -ratio '4:4' -order id -rows 2 *: 11 units do not fill 2 rows*}
    tail-zero {dm::diffpair::plan {-polarity n -ratio 4:4 -order cc -dummies 1 -tail 0}}
        {*-tail '0': the tail's unit count must be a whole number >= 1*is zero}
    tail-twice {dm::diffpair::plan {-polarity n -ratio 4:4 -order cc -dummies 1 -tail 2 -tail 2}}
        {dm::diffpair: -tail is given twice}
    unknown-option {dm::diffpair::plan {-polarity n -ratio 4:4 -order cc -dummies 1 -fold 2}}
        {dm::diffpair: unknown option '-fold'; accepted: -polarity -ratio -order -dummies -rows -tail}
    no-polarity {dm::diffpair::plan {-ratio 4:4 -order cc -dummies 1}}
        {dm::diffpair: -polarity is required: n (nfet input devices) or p (pfet)}
    bad-polarity {dm::diffpair::plan {-polarity x -ratio 4:4 -order cc -dummies 1}}
        {dm::diffpair: -polarity 'x': must be n or p}
    three-devices {dm::diffpair::plan {-polarity n -ratio 4:4:4 -order cc -dummies 1}}
        {dm::diffpair: -ratio '4:4:4': a differential pair has two input devices, a:b, got 3}
    series-device {dm::diffpair::plan {-polarity n -ratio 1/4:1/4 -order cc -dummies 1}}
        {dm::diffpair: -ratio '1/4:1/4': an input device is parallel units only*}
    no-value {dm::diffpair::plan {-polarity n -ratio 4:4 -order cc -dummies 1 -tail}}
        {dm::diffpair: option '-tail' has no value}
} {
    test diffpair-refuses-$tname "bad input ($tname) is refused, naming the argument" -body $script \
        -returnCodes error -match glob -result $words
}

test diffpair-refuses-tail-fill-count {the fill rule counts the ratio with the tail, and the pair's own units are named apart} -body {
    dm::diffpair::plan {-polarity n -ratio 6:6 -order id -rows 3 -dummies 1 -tail 4}
} -returnCodes error -result {dm::diffpair: -tail '4' cannot be placed with -ratio '6:6' -order id -rows 3 (the tail is device 2 of -ratio '6:6:4', after the pair's 12 units): 16 units do not fill 3 rows; the unit total must divide by the row count}

test diffpair-tail-fills-rows {one tail unit fewer fills the 3 rows, one unit of the tail in the middle of each} -body {
    dict get [dm::diffpair::plan {-polarity n -ratio 6:6 -order id -rows 3 -dummies 1 -tail 3}] rows
} -result {{D 0 1 2 1 0 D} {D 0 1 2 1 0 D} {D 0 1 2 1 0 D}}

test diffpair-build-good {a good case writes its GDS and three views, and no temporary file} -body {
    lassign [dm::dptest::build good $dm::dptest::good] status out
    list $status [lmap {f size} [dm::dptest::snapshot good] {set f}]
} -result {0 {dm_diffpair_n_2x2_cc_r2_d1.gds dm_diffpair_n_2x2_cc_r2_d1.lef dm_diffpair_n_2x2_cc_r2_d1.spice dm_diffpair_n_2x2_cc_r2_d1.sym}}

# Each refusal of the generator, run after a good build in the same folder: exit 1, the message, and the good
# build's files as they were, with no temporary file left.
foreach {tname bad words} {
    odd-cc {case dm_diffpair_n_3x3_cc_r3_d1 diffpair -polarity n -ratio 3:3 -order cc -rows 3 -dummies 1}
        {*-ratio '3:3' -order cc -rows 3: devices 0 and 1 have odd unit counts*}
    tail-cc {case dm_diffpair_n_4x4_t3_cc_r2_d1 diffpair -polarity n -ratio 4:4 -tail 3 -order cc -dummies 1}
        {*-tail '3' cannot be placed with -ratio '4:4' -order cc -rows 2*centre site*}
    unknown-option {case dm_diffpair_n_4x4_cc_r2_d1 diffpair -polarity n -ratio 4:4 -order cc -dummies 1 -fold 2}
        {*unknown option '-fold'*}
    no-polarity {case dm_diffpair_n_4x4_cc_r2_d1 diffpair -ratio 4:4 -order cc -dummies 1}
        {*-polarity is required*}
} {
    test diffpair-build-refuses-$tname "bad input ($tname): exit 1, its message, the last good build as it was" -body {
        lassign [dm::dptest::build $tname $dm::dptest::good] status out
        if {$status != 0} { return "good build failed: $out" }
        set before [dm::dptest::snapshot $tname]
        lassign [dm::dptest::build $tname "$dm::dptest::good$bad\n"] status out
        set after [dm::dptest::snapshot $tname]
        list $status [string match $words $out] [expr {$after eq $before}] [lsearch -all -inline $after .*]
    } -result {1 1 1 {}}
}

file delete -force $dm::dptest::tmp
cleanupTests
