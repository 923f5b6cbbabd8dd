package require Tcl 8.6

source [file join [file dirname [file normalize [info script]]] figures.tcl]
source [file join [file dirname [file normalize [info script]]] bmref_hand.tcl]

namespace eval dm::baseline_hand {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable out [file join $root build run baseline-hand]
    variable guard [file join $root benches guard.spice]
    variable vdd_high 3.3
    variable vdd_low 3.0
    variable target_ua 100.0
    # I at 3.3 V, % of the target, inclusive
    variable target_tol_pct 1.0
    # simulated / hand, inclusive
    variable limits {0.75 1.0}
    # dii_pct against the printed currents, in % points
    variable consistency_pct 1e-4
    variable keys {i33_ua vgs_v i30_ua dii_pct}
    variable outputs 4
    # the deck's notes, and those that fail the run: a false solution solved again by source stepping passes
    variable notes {false_solution false_solution_stays baseline_false baseline_dead}
    variable fatal {false_solution_stays baseline_false baseline_dead}
    # ngspice lines that carry no figure; any other line fails the run
    variable quiet {
        {^$}
        {^Note: Compatibility modes selected: hs a$}
        {^Circuit: baseline: }
        {^option SCALE: Scale is set to 1e-06 for instance and model parameters$}
        {^Doing analysis at TEMP = 27\.000000 and TNOM = 27\.000000$}
        {^Using SPARSE 1\.3 as Direct Linear Solver$}
        {^ ?Reference value : +[-+0-9.e]+$}
        {^No\. of Data Rows : 1$}
        {^Note: Simulation executed from \.control section *$}
    }
    variable stderr_quiet $dm::figures::solver_notes
    variable checks {}
    variable failures 0
}

interp alias {} dm::baseline_hand::die {} dm::figures::fail

interp alias {} dm::baseline_hand::slurp {} dm::figures::slurp

interp alias {} dm::baseline_hand::check {} dm::figures::check dm::baseline_hand 8

# The deck carries no models, temperature or cells of its own, as signoff supplies them; the run adds tt, 27 C,
# tt's VDD for bmref's nodeset, the CELLS and the dead-output guard below its title line.
proc dm::baseline_hand::deck_text {deck lib cells} {
    variable guard
    variable vdd_high
    set lines [split [slurp $deck "baseline deck"] \n]
    foreach line $lines {
        if {[regexp -nocase {^\s*\.(lib|temp|include)\M} $line]} {
            die "$deck: a line of its own sets models, temperature or cells: $line"
        }
    }
    if {![file isfile $guard] || ![file readable $guard]} {die "$guard: not readable (dead-output guard)"}
    set includes [lmap path [list {*}$cells $guard] {string cat ".include " $path}]
    return [join [linsert $lines 1 ".lib $lib tt" ".temp 27" ".param vdd=$vdd_high" {*}$includes] \n]
}

# run the deck in OUT/tt; returns its figures
proc dm::baseline_hand::simulate {deck lib cells} {
    variable out
    set dir [file join $out tt]
    set rc [dm::figures::ngspice $dir baseline.sp [deck_text $deck $lib $cells]]
    return [run_result $dir $rc]
}

# Figures of the run in DIR, which exited with RC: the single figures, and bmref_dii_pct, the list of bmref's
# changes by output.
proc dm::baseline_hand::run_result {dir rc} {
    variable quiet
    variable notes
    variable fatal
    variable stderr_quiet
    variable keys
    variable outputs
    variable consistency_pct
    if {[catch {dm::figures::run_output $dir $rc $quiet $notes $stderr_quiet} res]} {die "tt: $res"}
    foreach note [dict get $res notes] {
        lassign $note key words
        if {$key in $fatal} {die "tt: $key: $words"}
    }
    set pairs [dict get $res figures]
    set bmref [lmap p $pairs {if {[lindex $p 0] eq "bmref_dii_pct"} {lindex $p 1} else continue}]
    set single [lmap p $pairs {if {[lindex $p 0] ne "bmref_dii_pct"} {set p} else continue}]
    if {[catch {dm::figures::single $single $keys} figs]} {die "tt: $figs"}
    if {[llength $bmref] != $outputs} {die "tt: [llength $bmref] bmref_dii_pct lines, $outputs due"}
    dict with figs {}
    if {!($i33_ua > 0)} {die "tt: i33_ua = $i33_ua; the change needs a current at 3.3 V"}
    set dii [expr {100.0 * ($i33_ua - $i30_ua) / $i33_ua}]
    if {abs($dii - $dii_pct) > $consistency_pct} {
        die "tt: dii_pct = $dii_pct, while i33_ua and i30_ua give [format %.6f $dii] %"
    }
    return [dict replace $figs bmref_dii_pct $bmref]
}

# the change of largest magnitude among bmref's outputs, with its output: {pct output}
proc dm::baseline_hand::largest {changes} {
    set n 0
    foreach pct $changes {
        incr n
        if {![info exists most] || abs($pct) > abs($most)} {
            set most $pct
            set at $n
        }
    }
    if {![info exists most]} {die "tt: no change of bmref"}
    return [list $most $at]
}

# dI/I = dVDD / (VDD - Vgs), in %
proc dm::baseline_hand::hand {vgs} {
    variable vdd_high
    variable vdd_low
    if {!($vgs < $vdd_low)} {die "tt: Vgs = $vgs V; the hand figure needs Vgs below $vdd_low V"}
    return [expr {100.0 * ($vdd_high - $vdd_low) / ($vdd_high - $vgs)}]
}

# simulated against hand: {ratio ok}
proc dm::baseline_hand::ratio {sim hand} {
    variable limits
    lassign $limits lo hi
    if {!($hand > 0) || !($sim > 0)} {return [list 0.0 0]}
    set r [expr {$sim / $hand}]
    return [list $r [expr {$r >= $lo && $r <= $hi}]]
}

proc dm::baseline_hand::current_ok {i} {
    variable target_ua
    variable target_tol_pct
    expr {abs($i - $target_ua) <= $target_ua * $target_tol_pct / 100.0}
}

proc dm::baseline_hand::options {argv} {
    variable root
    set o [dict create -deck [file join $root benches baseline.sp] \
        -kit_lib [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice] \
        -toml [file join $root signoff bmref.toml]]
    if {[llength $argv] % 2} {die "option [lindex $argv end] has no value"}
    foreach {opt val} $argv {
        if {![dict exists $o $opt]} {die "unknown option $opt (options: [dict keys $o], each with a FILE)"}
        dict set o $opt [file normalize $val]
    }
    return $o
}

proc dm::baseline_hand::main {argv} {
    variable root
    variable out
    variable failures
    variable checks
    variable limits
    variable target_ua
    variable target_tol_pct
    variable vdd_high
    if {![info exists ::env(PDK_ROOT)]} {die "PDK_ROOT is not set"}
    set o [options $argv]
    slurp [dict get $o -kit_lib] "kit models"
    set cells [dm::bmref_hand::cell_files [dict get $o -toml]]
    file mkdir $out
    set figs [simulate [dict get $o -deck] [dict get $o -kit_lib] $cells]
    dict with figs {}
    set h [hand $vgs_v]
    set r_kohm [expr {($vdd_high - $vgs_v) / $target_ua * 1e3}]
    lassign [largest $bmref_dii_pct] most at
    set each [join [lmap pct $bmref_dii_pct {format %.4f $pct}] ", "]

    puts [format "op    Vgs %.6f V at %.4f uA; R for %.0f uA at this Vgs: %.4f kOhm" $vgs_v $i33_ua $target_ua \
        $r_kohm]
    puts [format "bmref change 3.3 V to 3.0 V by output: %s %%; largest IOUT%d %.4f %%, baseline %.4f %%" $each $at \
        $most $dii_pct]
    check current [current_ok $i33_ua] [format "I(3.3 V) %.4f uA (limit %.0f uA +- %.0f %%)" $i33_ua $target_ua \
        $target_tol_pct]
    lassign $limits lo hi
    lassign [ratio $dii_pct $h] r ok
    check change $ok [format "simulated %.4f %%, hand %.4f %%: ratio %.4f (limit %.2f to %.2f)" $dii_pct $h $r \
        $lo $hi]

    set f [open [file join $out summary.txt] w]
    puts $f "command: tclsh sizing/baseline_hand.tcl $argv"
    if {![catch {exec git -C $root rev-parse --short HEAD} head]} {
        set dirty [expr {[catch {exec git -C $root status --porcelain --untracked-files=no} st] || $st ne ""}]
        puts $f "commit: $head[expr {$dirty ? " with uncommitted changes" : ""}]"
    }
    dict for {opt path} $o {puts $f "$opt: $path"}
    puts $f [format "run: i33_ua %.6f, i30_ua %.6f, vgs_v %.6f, dii_pct %.6f" $i33_ua $i30_ua $vgs_v $dii_pct]
    puts $f [format "hand: %.6f %%, ratio %.6f; R for %.0f uA %.6f kOhm" $h $r $target_ua $r_kohm]
    puts $f "bmref: bmref_dii_pct [join $bmref_dii_pct], largest IOUT$at [format %.6f $most]"
    foreach c $checks {puts $f "check [join $c { }]"}
    close $f
    puts [format "baseline_hand: wrote %s/summary.txt; %d check(s) failed" $out $failures]
    if {$failures} {die "$failures check(s) failed"}
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {dm::baseline_hand::main $::argv} msg opts]} {
        if {[dict get $opts -errorcode] ne {DM FAIL}} {return -options $opts $msg}
        puts stderr "baseline_hand: FAIL: $msg"
        exit 1
    }
}
