# tests/build.test: the generator run (lib/build.tcl inside Magic) on good and bad input.
# Each bad input must stop the run with its own message, exit non-zero, write no partial GDS or view,
# and leave the last good build as it was. Each test builds into its own folder under a temporary directory.
package require tcltest
namespace import ::tcltest::*

namespace eval dm::buildtest {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable tmp [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] dm-buildtest-[pid]]
    variable magicrc [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    variable good "case dm_mirror_n_1x2_id_r1_d2 mirror -polarity n -ratio 1:2 -order id -dummies 2\n"
}

# Run the generator with a cases text; return {exit-code output}.
proc dm::buildtest::run {name cases {cells ""} {leaf ""}} {
    variable root
    variable tmp
    variable magicrc
    set dir [file join $tmp $name]
    file mkdir $dir
    set f [open [file join $dir cases.tcl] w]
    puts -nonewline $f $cases
    close $f
    set env_list [list DM_BUILD=[file join $dir build] DM_CASES=[file join $dir cases.tcl] DM_CELLS=$cells DM_LEAF=$leaf]
    set code [catch {exec env {*}$env_list magic -dnull -noconsole -rcfile $magicrc [file join $root lib build.tcl] \
        </dev/null 2>@1} out opts]
    if {$code} {
        set ec [lindex [dict get $opts -errorcode] 0]
        set status [expr {$ec eq "CHILDSTATUS" ? [lindex [dict get $opts -errorcode] 2] : "error:$ec"}]
    } else {
        set status 0
    }
    return [list $status $out]
}

# Every file under a build folder with its content, in name order: a snapshot to compare before and after.
proc dm::buildtest::snapshot {name} {
    variable tmp
    set dir [file join $tmp $name build]
    set out {}
    foreach sub {gds views/spice views/lef views/sym} {
        foreach f [lsort [glob -nocomplain -directory [file join $dir $sub] -types f * .*]] {
            set h [open $f rb]
            lappend out [file tail $f] [string length [read $h]]
            close $h
        }
    }
    return $out
}

proc dm::buildtest::files {name} {
    variable tmp
    set dir [file join $tmp $name build]
    return [lsort [lmap f [glob -nocomplain -directory $dir -types f gds/* gds/.* views/*/* views/*/.*] {file tail $f}]]
}

# Build a good cell first, then run BAD over the same folder: returns {status output same-as-before}.
proc dm::buildtest::bad_after_good {name bad {leaf ""}} {
    variable good
    lassign [run $name $good] status out
    if {$status != 0} { return [list good-run-failed $out 0] }
    set before [snapshot $name]
    lassign [run $name $bad "" $leaf] status out
    return [list $status $out [expr {[snapshot $name] eq $before}]]
}

test build-good-writes-every-view {a good case writes its GDS and three views, and no temporary file} -body {
    lassign [dm::buildtest::run good $dm::buildtest::good] status out
    list $status [dm::buildtest::files good]
} -result {0 {dm_mirror_n_1x2_id_r1_d2.gds dm_mirror_n_1x2_id_r1_d2.lef dm_mirror_n_1x2_id_r1_d2.spice dm_mirror_n_1x2_id_r1_d2.sym}}

# One bad input each: the words its message must hold.
foreach {tname bad words} {
    repeated-name {case dm_mirror_n_1x2_id_r1_d2 mirror -polarity n -ratio 1:2 -order id -dummies 2
case dm_mirror_n_1x2_id_r1_d2 mirror -polarity n -ratio 1:2 -order id -dummies 2
} {*case name 'dm_mirror_n_1x2_id_r1_d2' is repeated*}
    ratio-zero {case dm_mirror_n_1x0_id_r1_d2 mirror -polarity n -ratio 1:0 -order id -dummies 2
} {*-ratio '1:0'*whole number >= 1*}
    unknown-order {case dm_mirror_n_1x2_zz_r1_d2 mirror -polarity n -ratio 1:2 -order zz -dummies 2
} {*-order 'zz'*}
    dummies-zero {case dm_mirror_n_1x2_id_r1_d0 mirror -polarity n -ratio 1:2 -order id -dummies 0
} {*-dummies*}
    id-one-each {case dm_mirror_n_1x1_id_r1_d1 mirror -polarity n -ratio 1:1 -order id -dummies 1
} {*cannot share a centroid*}
    unknown-option {case dm_mirror_n_1x2_id_r1_d2 mirror -polarity n -ratio 1:2 -order id -dummies 2 -fold 1
} {*unknown option*-fold*}
    unknown-primitive {case dm_widget_n widget -polarity n
} {*unknown primitive 'widget'*}
    bad-polarity {case dm_mirror_q_1x2_id_r1_d2 mirror -polarity q -ratio 1:2 -order id -dummies 2
} {*-polarity 'q': must be n or p*}
    name-mismatch {case dm_mirror_n_wrong mirror -polarity n -ratio 1:2 -order id -dummies 2
} {*case 'dm_mirror_n_wrong' builds a cell named 'dm_mirror_n_1x2_id_r1_d2'*}
    malformed-line {kase dm_mirror_n_1x2_id_r1_d2 mirror
} {*a case line is 'case NAME PRIMITIVE ARG ...'*}
    good-then-bad {case dm_mirror_p_1x2_id_r1_d1 mirror -polarity p -ratio 1:2 -order id -dummies 1
case dm_mirror_n_1x2_id_r1_dx mirror -polarity n -ratio 1:2 -order id -dummies x
} {*-dummies 'x'*}
} {
    test build-refuses-$tname "bad input ($tname): exit 1, its own message, the last good build left as it was" -body {
        lassign [dm::buildtest::bad_after_good $tname $bad] status out same
        list $status [string match $words $out] $same [lsearch -all -inline [dm::buildtest::files $tname] .*]
    } -result {1 1 1 {}}
}

test build-refuses-missing-leaf {a missing leaf folder stops the run before anything is drawn} -body {
    lassign [dm::buildtest::bad_after_good missing-leaf $dm::buildtest::good /nonexistent/leaf] status out same
    list $status [string match {*leaf cell dm_nunit.mag is missing*} $out] $same
} -result {1 1 1}

test build-refuses-unknown-cell {asking for a cell that is no case fails} -body {
    lassign [dm::buildtest::run unknown-cell $dm::buildtest::good dm_mirror_n_9x9_id_r1_d1] status out
    list $status [string match {*'dm_mirror_n_9x9_id_r1_d1' is not a case*} $out] [dm::buildtest::files unknown-cell]
} -result {1 1 {}}

test make-case-fails-without-cell {make case with no CELL exits non-zero} -body {
    set code [catch {exec make -C $dm::buildtest::root case CELL= 2>@1} out]
    list $code [string match {*give CELL=NAME*} $out]
} -result {1 1}

test make-builds-every-case {make, into a fresh build folder, exits 0 and writes every case of tests/cases/cases.tcl} -body {
    set dir [file join $dm::buildtest::tmp make-all]
    file mkdir $dir
    exec env DM_BUILD=$dir make -C $dm::buildtest::root cases 2>@1
    set f [open [file join $dm::buildtest::root tests cases cases.tcl]]
    set names [lmap l [split [read $f] \n] {expr {[lindex $l 0] eq "case" ? [lindex $l 1] : [continue]}}]
    close $f
    set missing {}
    foreach n $names {
        foreach p [list gds/$n.gds views/spice/$n.spice views/lef/$n.lef views/sym/$n.sym] {
            if {![file exists [file join $dir $p]]} { lappend missing $p }
        }
    }
    list [expr {[llength $names] >= 12}] $missing
} -result {1 {}}

# the case lines of the README's section on cells of one's own
proc dm::buildtest::readme_cases {} {
    variable root
    set f [open [file join $root README.md]]
    set text [read $f]
    close $f
    set lines {}
    set inside 0
    foreach line [split $text \n] {
        if {[string match "## *" $line]} { set inside [expr {$line eq "## Cells of your own"}] }
        if {$inside && [regexp {^    (case .*)$} $line -> c]} { lappend lines $c }
    }
    return $lines
}

test make-builds-a-case-file-of-ones-own {the README's case lines, named by DM_CASES, build one cell of each primitive} -body {
    set dir [file join $dm::buildtest::tmp own]
    file mkdir $dir
    set lines [dm::buildtest::readme_cases]
    set f [open [file join $dir cells.tcl] w]
    puts $f [join $lines \n]
    close $f
    exec env DM_CASES=[file join $dir cells.tcl] DM_BUILD=[file join $dir build] make -C $dm::buildtest::root cases 2>@1
    set names [lmap l $lines {lindex $l 1}]
    set primitives [lsort [lmap l $lines {lindex $l 2}]]
    set missing {}
    foreach n $names {
        foreach p [list gds/$n.gds views/spice/$n.spice views/lef/$n.lef views/sym/$n.sym] {
            if {![file exists [file join $dir build $p]]} { lappend missing $p }
        }
    }
    list $primitives $missing
} -result {{cascode diffpair mirror pair resarray ring} {}}

test make-own-case-file-verdicts {each README cell passes the six layout checks} -body {
    set dir [file join $dm::buildtest::tmp own]
    set names [lmap l [dm::buildtest::readme_cases] {lindex $l 1}]
    set python [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "/opt/eda/bin/python3"}]
    set gds [lmap n $names {file join $dir build gds $n.gds}]
    catch {exec $python [file join $dm::buildtest::root checks layout.py] {*}$gds 2>@1} out
    list [llength $names] [expr {[lsort [regexp -all -inline -line {^layout: \S+ (?:PASS|FAIL.*)$} $out]] eq
        [lsort [lmap n $names {string cat "layout: $n PASS"}]]}]
} -result {6 1}

file delete -force $dm::buildtest::tmp
cleanupTests
