# tests/resarray.test: the resistor array's recipe in pure Tcl (ports, net map, name, views), and every refusal of
# a bad pattern in a generator run (lib/build.tcl inside Magic): its message names the argument, the value given
# and the rule, the run exits 1, writes no partial file and leaves the last good build as it was.
package require tcltest
namespace import ::tcltest::*

namespace eval dm::restest {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable tmp [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] dm-restest-[pid]]
    variable magicrc [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    variable good "case dm_resarray_1s2x1s2_cc_r2_d1 resarray -ratio 1/2:1/2 -order cc -dummies 1\n"
}
foreach f {tech/grid.tcl lib/pattern.tcl lib/array.tcl lib/ring.tcl lib/resarray.tcl lib/views.tcl} {
    source [file join $dm::restest::root $f]
}

# units as {token d s}, dummies left out, sorted
proc dm::restest::unit_nets {plan} {
    set out {}
    foreach u [dict get $plan units] {
        if {[dict get $u token] ne "D"} { lappend out [list [dict get $u token] [dict get $u d] [dict get $u s]] }
    }
    return [lsort $out]
}

# run the generator on a cases text in its own folder: {exit-code output}
proc dm::restest::run {name cases} {
    variable root
    variable tmp
    variable magicrc
    set dir [file join $tmp $name]
    file mkdir $dir
    set f [open [file join $dir cases.tcl] w]
    puts -nonewline $f $cases
    close $f
    set code [catch {exec env DM_BUILD=[file join $dir build] DM_CASES=[file join $dir cases.tcl] DM_CELLS= \
        magic -dnull -noconsole -rcfile $magicrc [file join $root lib build.tcl] </dev/null 2>@1} out opts]
    set status 0
    if {$code} {
        set ec [dict get $opts -errorcode]
        set status [expr {[lindex $ec 0] eq "CHILDSTATUS" ? [lindex $ec 2] : "error:[lindex $ec 0]"}]
    }
    return [list $status $out]
}

# every file under a build folder with its size, temporary files included
proc dm::restest::snapshot {name} {
    variable tmp
    set out {}
    foreach sub {gds views/spice views/lef views/sym} {
        foreach f [lsort [glob -nocomplain -directory [file join $tmp $name build $sub] -types f * .*]] {
            lappend out [file tail $f] [file size $f]
        }
    }
    return $out
}

test resarray-ports {each resistor's two ends, then the ring and substrate net B} -body {
    dict get [dm::resarray::plan {-ratio 1/1:1/2:1/4 -order id -dummies 2}] ports
} -result {R1A R1B R2A R2B R3A R3B B}

test resarray-net-map {unit ends of the 1:2:4 ladder: R1 one unit, R2 and R3 series strings on joint nets} -body {
    dm::restest::unit_nets [dm::resarray::plan {-ratio 1/1:1/2:1/4 -order id -dummies 2}]
} -result {{0 R1A R1B} {1 N1_0_0 R2B} {1 R2A N1_0_0} {2 N2_0_0 N2_0_1} {2 N2_0_1 N2_0_2} {2 N2_0_2 R3B} {2 R3A N2_0_0}}

test resarray-parallel-strings {4/8 is four strings of eight units between the same two ends} -body {
    set nets [dm::restest::unit_nets [dm::resarray::plan {-ratio 4/8 -order cc -dummies 2}]]
    list [llength $nets] [llength [lsearch -all -index 1 $nets R1A]] [llength [lsearch -all -index 2 $nets R1B]]
} -result {32 4 4}

test resarray-name {the name encodes every argument, each resistor as p s s} -body {
    lmap a {{-ratio 1/2:1/2 -order cc -dummies 1} {-ratio 2/1:1/2 -order id -dummies 2} {-ratio 1/8 -order id -dummies 1 -rows 2}} {
        dict get [dm::resarray::plan $a] name
    }
} -result {dm_resarray_1s2x1s2_cc_r2_d1 dm_resarray_2s1x1s2_id_r1_d2 dm_resarray_1s8_id_r2_d1}

test resarray-single-resistor-centred {one resistor has no partner; its units fill the middle of every row} -body {
    dict get [dm::resarray::plan {-ratio 1/8 -order id -dummies 1}] rows
} -result {{D 0 0 0 0 0 0 0 0 D}}

test resarray-single-resistor-proof {a lone device off the grid's centre is refused} -body {
    dm::pattern::centred {{D 0 0 0 D D}}
} -returnCodes error -result {dm::pattern: centred: the device's x centroid 6/3 is not the grid's centre 5/2}

test resarray-spice-lines {the ladder's subcircuit: seven units, no dummy} -body {
    set text [dm::views::spice [dm::resarray::plan {-ratio 1/1:1/2:1/4 -order id -dummies 2}]]
    set units [regexp -all -inline -line {^XR\d+ \S+ \S+ B sky130_fd_pr__res_xhigh_po_1p41 l=7.21$} $text]
    list [llength $units] [regexp -line {^\.subckt dm_resarray_1s1x1s2x1s4_id_r1_d2 R1A R1B R2A R2B R3A R3B B$} $text]
} -result {7 1}

# The ladder 1/2:1/4:1/8 has 18 nets (six ends, eleven joints and B), so a channel is 19 tracks tall.
test resarray-footprint {units stand 4 tracks apart, rows 27 tracks tall plus a channel; pins on tracks} -body {
    set p [dm::resarray::plan {-ratio 1/2:1/4:1/8 -order cc -dummies 1}]
    set T $::dm::grid::track
    set xs [lsort -integer -unique [lmap i [dict get $p insts] {lindex $i 1}]]
    set ys [lsort -integer -unique [lmap i [dict get $p insts] {lindex $i 2}]]
    list [expr {([lindex $xs 1] - [lindex $xs 0]) / $T}] [expr {([lindex $ys 1] - [lindex $ys 0]) / $T - 27}] \
        [lsort -unique [lmap pin [dict get $p pins] {expr {[lindex $pin 1] % $T == 0 && [lindex $pin 2] % $T == 0}}]] \
        [lsort -unique [lmap i [dict get $p insts] {lindex $i 0}]]
} -result {4 19 1 dm_runit}

# Refusals: each bad pattern after a good build in the same folder.
foreach {tname bad words} {
    empty-resistor {case dm_resarray_1s2x_id_r1_d1 resarray -ratio 1/2: -order id -dummies 1
} {*-ratio '1/2:': resistor 2 is empty; each resistor is p/s*}
    zero-series {case dm_resarray_1s0_id_r1_d1 resarray -ratio 1/0 -order id -dummies 1
} {*-ratio '1/0': a series count must be a whole number >= 1; entry 1 '1/0': '0' is zero*}
    odd-count-in-even-rows {case dm_resarray_1s1x1s2_cc_r2_d1 resarray -ratio 1/1:1/2 -order cc -dummies 1
} {*-ratio '1/1:1/2' -order cc -rows 2: device 0 has an odd unit count (1) and needs the centre site, which 2 rows do not have*}
    unknown-option {case dm_resarray_1s2x1s2_cc_r2_d1 resarray -ratio 1/2:1/2 -order cc -dummies 1 -polarity n
} {*unknown option '-polarity' (given 'n'); accepted: -ratio -order -dummies -rows*}
    bare-count {case dm_resarray_1x2x4_id_r1_d1 resarray -ratio 1:2:4 -order id -dummies 1
} {*-ratio '1:2:4': resistor 1 '1' is not p/s; each resistor is p/s*}
} {
    test resarray-refuses-$tname "bad pattern ($tname): exit 1, its own message, no partial file, the good build kept" -body {
        lassign [dm::restest::run $tname $dm::restest::good] status out
        if {$status != 0} { return "good run failed: $out" }
        set before [dm::restest::snapshot $tname]
        lassign [dm::restest::run $tname $bad] status out
        set after [dm::restest::snapshot $tname]
        list $status [string match $words $out] [expr {$after eq $before}] [lsearch -all -inline $after .*]
    } -result {1 1 1 {}}
}

file delete -force $dm::restest::tmp
cleanupTests
