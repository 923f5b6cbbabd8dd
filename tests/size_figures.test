package require tcltest 2.5
namespace import -force ::tcltest::*

namespace eval size_figures {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable runs [file join $root build run tests size-figures]
    variable kit [file join $::env(PDK_ROOT) sky130A libs.tech combined]
    # the kit's files at tt, in the order signoff includes them
    variable kit_files {
        continuous/parameters_fet_tt.spice continuous/parameters_res_nom.spice continuous/parameters_cap_nom.spice
        continuous/models_global.spice continuous/models_fet.spice continuous/models_bjt.spice
        continuous/models_diodes.spice continuous/models_resistors.spice continuous/models_capacitors.spice
        corners/tt.spice corners/tt/specialized_cells.spice rescap/res_typical__cap_typical.spice
        rescap/res_typical__cap_typical__lin.spice
    }
    # sw_mm_vth0 of nfet_g5v0d10v5, the only mismatch term the kit draws for it
    variable avt_device_mvum 8.2
    # simulated over estimated sigma of the unit study at w4_l4 (doc/unit-study.md)
    variable sim_over_kit 1.032
    variable unit_area_um2 16.0
    variable sink_units 6
    # Seeds 1 to 100 are the first half of the 200-sample run that read sigma 1.077 %. 100 samples give the
    # simulated sigma a standard error of 1 / sqrt(2 * 99) = 7.1 %, so a factor of 1.5 either way holds the
    # estimate's lead of about 12 % on that run with more than three standard errors to spare and puts a doubled
    # estimate more than five outside.
    variable mc_samples 100
    variable mc_factor 1.5
    # The estimate is the kit's Pelgrom figure times the unit study's ratio, so only rounding separates the two.
    variable pelgrom_factor 1.01
    # lowest points of the stretched swing sweep; the first is the deck as it stands
    variable swing_lows {0.70 0.65 0.60 0.55 0.50 0.45 0.40 0.35 0.30 0.25 0.20}
    variable swing_limit_pct 1.0
    # The 1 % point lies a little under the knee, as the current starts to fall before the cascode reaches its
    # Vdsat, and the square law scales the knee to a few percent. A knee of Vx less Vdsat is a sixth of the value.
    variable knee_factor 1.15
    variable quiet {
        {^$}
        {^Note: Compatibility modes selected: hs a$}
        {^Circuit: size_(mc|swing): }
        {^option SCALE: Scale is set to 1e-06 for instance and model parameters$}
        {^Doing analysis at TEMP = 27\.0+ and TNOM = 27\.0+$}
        {^Using SPARSE 1\.3 as Direct Linear Solver$}
        {^( ?Reference value : +[-+0-9.e]+)+$}
        {^No\. of Data Rows : [0-9]+$}
        {^Note: Simulation executed from \.control section *$}
    }
    # the solver's notes where a bench solves a point again
    variable stderr_quiet {
        {^Note: Starting dynamic gmin stepping$}
        {^Note: Dynamic gmin stepping completed$}
        {^Note: Starting source stepping$}
        {^Note: Source stepping completed$}
    }
    variable memo [dict create]
}
source [file join $size_figures::root sizing size.tcl]
source [file join $size_figures::root sizing bmref_hand.tcl]
source [file join $size_figures::root block sizing.tcl]
set dm::size::out [file join $size_figures::runs size]

interp alias {} size_figures::fail {} dm::figures::fail

proc size_figures::spit {path text} {
    file mkdir [file dirname $path]
    set f [open $path w]
    puts -nonewline $f $text
    close $f
    return $path
}

# an error's message, or "no error"
proc size_figures::failure {script} {
    if {[catch {uplevel 1 $script} msg]} {return $msg}
    return "no error"
}

# 1 where VALUE lies within FACTOR either way of REFERENCE
proc size_figures::within {value reference factor} {
    if {![string is double -strict $value] || ![string is double -strict $reference] || $reference <= 0} {return 0}
    return [expr {$value >= $reference / $factor && $value <= $reference * $factor}]
}

# SCRIPT with the procs {name args body ...} standing in, the originals put back after
proc size_figures::standing_in {procs script} {
    set saved {}
    foreach {name arglist body} $procs {
        lappend saved $name [info args $name] [info body $name]
        proc $name $arglist $body
    }
    try {
        uplevel 1 $script
    } finally {
        foreach {name arglist body} $saved {proc $name $arglist $body}
    }
}

# The sink pick on known candidates {n gmid vx vdsat ...} in the order given, behind the record of one unit that
# pick_sink passes over, with the kit's AVT. Each count's nominal runs offer Vb 1/4 and 2/2 and pick 2/2, whose
# Vx and cascode Vdsat at three times the current are given.
proc size_figures::pick {candidates} {
    variable stacks
    set stacks [dict create]
    set recs [list [dict create n_units 1 nfet_gmid_per_v 4.2]]
    foreach {n gmid vx vdsat} $candidates {
        lappend recs [dict create n_units $n nfet_gmid_per_v $gmid]
        dict set stacks sink_n$n [list \
            [dict create vb 1/4 units 4 bot_margin_v 0.080 cas_margin_v 0.5] \
            [dict create vb 2/2 units 4 bot_margin_v 0.060 cas_margin_v 0.5]]
        dict set stacks sink3_n$n [list \
            [dict create vb 1/4 vx_v 0.30 cas_vdsat_v 0.20] \
            [dict create vb 2/2 vx_v $vx cas_vdsat_v $vdsat]]
    }
    standing_in {
        ::dm::size::run_batch named {}
        ::dm::size::stack_result name {return [dict get $size_figures::stacks $name]}
    } {
        lassign [dm::size::pick_sink $recs 11.5966] n sigma ss knee
    }
    return [list $n [dict get $ss vb] [format %.4f $knee]]
}

# ngspice jobs {name text ...}, two at once, each in its own folder
proc size_figures::batch {named} {
    variable runs
    set saved [list $dm::unit_study::out $dm::unit_study::jobs]
    set dm::unit_study::out $runs
    set dm::unit_study::jobs 2
    set joblist {}
    foreach {name text} $named {
        lappend joblist [list $name [dm::unit_study::prepare $name $name.sp $text] $name.sp]
    }
    # The runner's start and exit lines are dropped, as a hundred samples would bury the test report; its
    # writes to a channel pass.
    proc ::dm::unit_study::puts {args} {if {[llength $args] > 1} {::puts {*}$args}}
    try {
        dm::unit_study::run_all $joblist
    } finally {
        rename ::dm::unit_study::puts {}
        lassign $saved dm::unit_study::out dm::unit_study::jobs
    }
}

# Figures {name value ...} of run NAME of the batch, of the names KEYS only, with its notes: a line of a word, a
# colon and no ` = ` is a note.
proc size_figures::figures {name keys} {
    variable quiet
    variable stderr_quiet
    if {![dict exists $dm::unit_study::runs $name]} {fail "$name: no such run"}
    set dir [dict get $dm::unit_study::runs $name dir]
    set notes {}
    set log [file join $dir stdout.log]
    if {[file readable $log]} {
        foreach line [split [dm::figures::slurp $log "$name output"] \n] {
            if {[regexp {^([a-z][a-z0-9_]*): } $line -> key] && [string first " = " $line] < 0} {
                lappend notes $key
            }
        }
    }
    set rc [dict get $dm::unit_study::runs $name rc]
    if {[catch {dm::figures::run_output $dir $rc $quiet $notes $stderr_quiet} res]} {fail "$name: $res"}
    set out {}
    foreach pair [dict get $res figures] {
        if {[lindex $pair 0] in $keys} {lappend out {*}$pair}
    }
    return [list $out [lmap note [dict get $res notes] {join [lrange $note 0 1] ": "}]]
}

# dii_pct of Monte Carlo run NAME
proc size_figures::mc_sample {name} {
    lassign [figures $name {i1_ua dii_pct}] pairs notes
    set dii [lmap {key value} $pairs {if {$key ne "dii_pct"} continue; set value}]
    if {[llength $dii] != 1} {
        fail "$name: [llength $dii] dii_pct figures, 1 due[expr {[llength $notes] ? "; [lindex $notes 0]" : ""}]"
    }
    return [lindex $dii 0]
}

# the largest err_pct of swing run NAME, one of each of the four outputs due
proc size_figures::swing_figure {name} {
    lassign [figures $name err_pct] pairs notes
    set errs [lmap {key value} $pairs {set value}]
    if {[llength $errs] != 4} {fail "$name: [llength $errs] err_pct figures, 4 due"}
    set worst [tcl::mathfunc::max {*}$errs]
    # the deck's figure of a dead output or of a point that stays in a false solution
    if {$worst >= 100} {
        fail "$name: err_pct $worst %[expr {[llength $notes] ? "; [lindex $notes 0]" : ""}]"
    }
    return $worst
}

# the voltage where the error first reaches LIMIT, linear between the points {low err ...} from the top down
proc size_figures::crossing {points limit} {
    if {[llength $points] < 4} {fail "crossing: [expr {[llength $points] / 2}] point(s), at least 2 due"}
    foreach {v e} $points {
        if {![string is double -strict $v] || ![string is double -strict $e]} {fail "crossing: point '$v $e'"}
    }
    lassign $points v0 e0
    if {$e0 >= $limit} {fail "crossing: $e0 % at $v0 V, the first point, already at $limit % or over"}
    foreach {v e} [lrange $points 2 end] {
        if {$v >= $v0} {fail "crossing: $v V after $v0 V, falling voltages due"}
        if {$e >= $limit} {return [expr {$v0 + ($limit - $e0) * ($v - $v0) / ($e - $e0)}]}
        lassign [list $v $e] v0 e0
    }
    fail "crossing: under $limit % down to $v0 V"
}

# Swing deck TEXT with its Vout steps stretched so that its last point lies at LOW: its steps of 50 mV from
# 1.5 V become steps of (1.5 V - LOW) / (steps - 1).
proc size_figures::stretch {text low} {
    set steps [regexp -all -inline -line {^[ \t]*let steps = ([0-9]+)[ \t]*$} $text]
    if {[llength $steps] != 2} {fail "swing deck: [expr {[llength $steps] / 2}] 'let steps = N' lines, 1 due"}
    set step [format %.6f [expr {(1.5 - $low) / ([lindex $steps 1] - 1)}]]
    set count [regsub -all -line {^([ \t]*let vout = 1\.5 - )0\.05( \* k[ \t]*)$} $text "\\1$step\\2" text]
    if {$count != 1} {fail "swing deck: $count 'let vout = 1.5 - 0.05 * k' lines, 1 due"}
    return $text
}

# Bench DECK on the block schematic at tt, with the kit's lines and the block's files as signoff writes them
# below a title of our own: mismatch on and .option seed where SEED is given.
proc size_figures::deck {deck title {seed ""}} {
    variable root
    variable kit
    variable kit_files
    set lines [split [dm::figures::slurp $deck deck] \n]
    set head [list $title ".param MC_MM_SWITCH=[expr {$seed ne ""}]" ".param MC_PR_SWITCH=0" \
        ".param corner_factor=1" ".param process_mc_factor=1" ".param mismatch_factor=1"]
    foreach file $kit_files {lappend head ".include [file join $kit $file]"}
    if {$seed ne ""} {lappend head ".option seed=$seed"}
    lappend head ".temp 27" ".param vdd=3.3" ".include [file join $root benches guard.spice]"
    foreach path [dm::bmref_hand::cell_files [file join $root signoff bmref.toml]] {
        lappend head ".include $path"
    }
    return [join [concat $head [lrange $lines 1 end]] \n]
}

# the unit sweep of size.tcl at 10 uA, run once
proc size_figures::units {} {
    variable memo
    if {![dict exists $memo units]} {dict set memo units [dm::size::units]}
    return [dict get $memo units]
}

proc size_figures::avt {} {
    variable kit
    variable memo
    if {![dict exists $memo avt]} {
        set mm [dm::unit_study::kit_mismatch [file join $kit sky130.lib.spice] \
            [file join $kit continuous models_global.spice] [file join $kit continuous models_fet.spice]]
        dict set memo avt [dm::unit_study::kit_avt $mm]
    }
    return [dict get $memo avt]
}

# sigma estimate of the committed sink from its unit record
proc size_figures::estimate {} {
    variable sink_units
    set r [dm::size::record [units] $sink_units]
    return [list [dm::size::sigma_pct [dict get $r nfet_gmid_per_v] $sink_units [avt]] [dict get $r nfet_gmid_per_v]]
}

# size.tcl's sink pick on the committed count alone, its stack runs cut to that count
proc size_figures::sink {} {
    variable memo
    variable sink_units
    if {![dict exists $memo sink]} {
        set recs [units]
        set pair [list [lindex $recs 0] [dm::size::record $recs $sink_units]]
        standing_in [list ::dm::size::run_batch named "
            set named \[dict filter \$named key sink_n$sink_units sink3_n$sink_units\]
            [info body dm::size::run_batch]
        "] {
            dict set memo sink [dm::size::pick_sink $pair [avt]]
        }
    }
    return [dict get $memo sink]
}

# The Monte Carlo samples and the stretched swing decks in one batch: {sigma {low err ...}}
proc size_figures::benches {} {
    variable memo
    variable root
    variable mc_samples
    variable swing_lows
    if {![dict exists $memo benches]} {
        set named {}
        set mc [file join $root benches mc.sp]
        for {set seed 1} {$seed <= $mc_samples} {incr seed} {
            lappend named [format size_mc_%03d $seed] \
                [deck $mc "size_mc: benches/mc.sp on the block schematic at tt, mismatch on, seed $seed" $seed]
        }
        set text [deck [file join $root benches swing.sp] "size_swing: benches/swing.sp on the block schematic at tt"]
        foreach low $swing_lows {
            lappend named size_swing_[string map {. {}} $low] [stretch $text $low]
        }
        batch $named
        set dii {}
        for {set seed 1} {$seed <= $mc_samples} {incr seed} {
            lappend dii [mc_sample [format size_mc_%03d $seed]]
        }
        set points {}
        foreach low $swing_lows {
            lappend points $low [swing_figure size_swing_[string map {. {}} $low]]
        }
        dict set memo benches [list [dm::unit_study::sigma $dii] $points]
    }
    return [dict get $memo benches]
}

# tests/size_figures.test on a copy of the project with tests/faults/PATCH applied, only the tests MATCH:
# its closing line and the names of its failed tests
proc size_figures::faulted {patch match} {
    variable root
    variable runs
    set dir [file join $runs faults [file rootname $patch]]
    file delete -force $dir
    file mkdir [file join $dir tests]
    file copy [file join $root sizing] [file join $root benches] [file join $root block] $dir
    file copy [file join $root tests all.tcl] [file join $root tests size_figures.test] [file join $dir tests]
    exec patch -s -p1 -d $dir -i [file join $root tests faults $patch]
    set log [file join $dir tests.out]
    set failed [catch {exec tclsh [file join $dir tests all.tcl] -testdir [file join $dir tests] \
        -file size_figures.test -match $match > $log 2>@1} msg opts]
    if {$failed && [lindex [dict get $opts -errorcode] 0] ne "CHILDSTATUS"} {error "the tests did not run: $msg"}
    set text [dm::figures::slurp $log "test output"]
    set names [lmap {all name} [regexp -all -inline -line {^==== (\S+) FAILED$} $text] {set name}]
    return [list [lindex [regexp -all -inline -line {^[0-9]+ passed, [0-9]+ failed} $text] end] $names]
}

# windows, inclusive, each side

foreach {tname factor} {mc 1.5 pelgrom 1.01 knee 1.15} {
    foreach {side scale ok} {
        below-lower 0.9999 0
        inside-lower 1.0001 1
        inside-upper 0.9999 1
        above-upper 1.0001 0
    } {
        test size-within-$tname-$side "the $tname window of $factor either way, $side" -body {
            set factor [set size_figures::${tname}_factor]
            set value [expr {[string match *lower $side] ? $scale * 2.0 / $factor : $scale * 2.0 * $factor}]
            size_figures::within $value 2.0 $factor
        } -result $ok
    }
}

test size-within-garbled {a figure that is no number fails} -body {
    size_figures::within 1.2x 1.2 1.5
} -result 0

test size-within-no-reference {a reference of 0 fails} -body {
    size_figures::within 1.2 0 1.5
} -result 0

# the diode pick

test size-nearest-first {the Vov nearest 0.30 V wins, listed first} -body {
    dict get [dm::unit_study::nearest {{n_units 3 nfet_vov_v 0.28} {n_units 2 nfet_vov_v 0.33}} nfet_vov_v 0.30] n_units
} -result 3

test size-nearest-last {the Vov nearest 0.30 V wins, listed last} -body {
    dict get [dm::unit_study::nearest {{n_units 2 nfet_vov_v 0.33} {n_units 3 nfet_vov_v 0.28}} nfet_vov_v 0.30] n_units
} -result 3

# the sink pick on known candidates: sigma within the allowance for all, knees 0.75, 0.68 and 0.60 V

test size-pick-fewest-ab {the fewest units that keep sigma and the knee win, listed before more} -body {
    size_figures::pick {4 8.3 0.45 0.30 5 9.2 0.42 0.26 7 10.5 0.38 0.22}
} -result {5 2/2 0.6800}

test size-pick-fewest-ba {the fewest units that keep sigma and the knee win, listed after more} -body {
    size_figures::pick {7 10.5 0.38 0.22 5 9.2 0.42 0.26 4 8.3 0.45 0.30}
} -result {5 2/2 0.6800}

test size-pick-sigma {four units whose sigma misses the allowance give way to six} -body {
    size_figures::pick {4 9.0 0.40 0.25 6 9.9 0.40 0.25}
} -result {6 2/2 0.6500}

test size-pick-knee-below {a knee of 0.699 V at three times the current passes} -body {
    size_figures::pick {6 9.9 0.399 0.30}
} -result {6 2/2 0.6990}

test size-pick-knee-above {a knee of 0.701 V at three times the current fails} -body {
    size_figures::failure {size_figures::pick {6 9.9 0.401 0.30}}
} -result {no sink of up to 8 units keeps sigma within the allowance and its knee under the swing limit}

# readers of the bench runs

proc size_figures::fake {name stdout {stderr ""} {rc 0}} {
    variable runs
    set dir [file join $runs fake $name]
    file delete -force $dir
    spit [file join $dir stdout.log] $stdout
    spit [file join $dir stderr.log] $stderr
    dict set dm::unit_study::runs $name [dict create dir $dir rc $rc]
}

proc size_figures::log {title lines} {
    set head [list "Note: Compatibility modes selected: hs a" "Circuit: $title" \
        "option SCALE: Scale is set to 1e-06 for instance and model parameters" \
        "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000" "Using SPARSE 1.3 as Direct Linear Solver" \
        " Reference value :  0.00000e+00" "No. of Data Rows : 1"]
    return "[join [list {*}$head {*}$lines "Note: Simulation executed from .control section "] \n]\n"
}

test size-mc-read {a sample's dii_pct, a resolved false solution's notes passing} -body {
    size_figures::fake mc_read [size_figures::log "size_mc: x" {"false_solution: VDD 3.3 VBN -0.9"
        "i1_ua = 9.80836" "dii_pct = -0.525245"}]
    size_figures::mc_sample mc_read
} -result -0.525245

test size-mc-dead {a dead sample fails with its note} -body {
    size_figures::fake mc_dead [size_figures::log "size_mc: x" {"mc_dead: IOUT4 carries under the guard current, no figure"}]
    size_figures::failure {size_figures::mc_sample mc_dead}
} -result {mc_dead: 0 dii_pct figures, 1 due; mc_dead: IOUT4 carries under the guard current, no figure}

test size-mc-twice {a sample with two dii_pct figures fails} -body {
    size_figures::fake mc_twice [size_figures::log "size_mc: x" {"i1_ua = 9.8" "dii_pct = 0.1" "dii_pct = 0.2"}]
    size_figures::failure {size_figures::mc_sample mc_twice}
} -result {mc_twice: 2 dii_pct figures, 1 due}

test size-mc-garbled {a garbled figure fails} -body {
    size_figures::fake mc_garbled [size_figures::log "size_mc: x" {"i1_ua = 9.8" "dii_pct = -0.52.5"}]
    size_figures::failure {size_figures::mc_sample mc_garbled}
} -result {mc_garbled: stdout.log line 9 not parsed: dii_pct = -0.52.5}

test size-mc-not-a-note {a word and a colon with an equals sign is no note and fails} -body {
    size_figures::fake mc_eq [size_figures::log "size_mc: x" {"guard: dead_ua = 1" "i1_ua = 9.8" "dii_pct = 0.1"}]
    size_figures::failure {size_figures::mc_sample mc_eq}
} -result {mc_eq: stdout.log line 8 not parsed: guard: dead_ua = 1}

test size-mc-stderr {an error on stderr fails} -body {
    size_figures::fake mc_err [size_figures::log "size_mc: x" {"i1_ua = 9.8" "dii_pct = 0.1"}] "Error: no such vector vo4\n"
    size_figures::failure {size_figures::mc_sample mc_err}
} -result {mc_err: ngspice wrote to stderr: Error: no such vector vo4}

test size-mc-missing {a run without stdout.log fails} -body {
    size_figures::fake mc_missing ""
    file delete [file join $size_figures::runs fake mc_missing stdout.log]
    size_figures::failure {size_figures::mc_sample mc_missing}
} -match glob -result {mc_missing: */mc_missing/stdout.log is missing}

test size-swing-read {the largest of the four outputs' figures} -body {
    size_figures::fake swing_read [size_figures::log "size_swing: x" {"err_pct = 0.51" "err_pct = 0.52"
        "err_pct = 0.50" "err_pct = 0.51"}]
    size_figures::swing_figure swing_read
} -result 0.52

test size-swing-three {three outputs' figures fail} -body {
    size_figures::fake swing_three [size_figures::log "size_swing: x" {"err_pct = 0.51" "err_pct = 0.52" "err_pct = 0.50"}]
    size_figures::failure {size_figures::swing_figure swing_three}
} -result {swing_three: 3 err_pct figures, 4 due}

test size-swing-dead {an output's failure value of 100 fails with the note} -body {
    size_figures::fake swing_dead [size_figures::log "size_swing: x" {
        "swing_dead: IOUT2 carries under the guard current at some Vout step, its figure prints 100"
        "err_pct = 0.51" "err_pct = 100" "err_pct = 0.50" "err_pct = 0.51"}]
    size_figures::failure {size_figures::swing_figure swing_dead}
} -result {swing_dead: err_pct 100 %; swing_dead: IOUT2 carries under the guard current at some Vout step, its figure prints 100}

test size-swing-exit {a non-zero exit fails} -body {
    size_figures::fake swing_rc [size_figures::log "size_swing: x" {"err_pct = 0.5"}] "" 1
    size_figures::failure {size_figures::swing_figure swing_rc}
} -match glob -result {swing_rc: ngspice exit code 1 *}

# the 1 % point of the stretched sweep

test size-crossing {halfway between 0.52 % at 0.40 V and 1.48 % at 0.35 V} -body {
    format %.4f [size_figures::crossing {0.45 0.30 0.40 0.52 0.35 1.48 0.30 2.5} 1.0]
} -result 0.3750

test size-crossing-at-point {a point at exactly 1 % is the crossing} -body {
    format %.4f [size_figures::crossing {0.45 0.30 0.40 1.0 0.35 1.48} 1.0]
} -result 0.4000

test size-crossing-first {a sweep already at 1 % at its first point fails} -body {
    size_figures::failure {size_figures::crossing {0.70 1.0 0.65 1.5} 1.0}
} -result {crossing: 1.0 % at 0.70 V, the first point, already at 1.0 % or over}

test size-crossing-never {a sweep that stays under 1 % fails} -body {
    size_figures::failure {size_figures::crossing {0.70 0.3 0.65 0.9999} 1.0}
} -result {crossing: under 1.0 % down to 0.65 V}

test size-crossing-order {a point above the one before fails} -body {
    size_figures::failure {size_figures::crossing {0.40 0.5 0.45 0.3 0.35 1.5} 1.0}
} -result {crossing: 0.45 V after 0.40 V, falling voltages due}

test size-crossing-garbled {a garbled point fails} -body {
    size_figures::failure {size_figures::crossing {0.40 0.5 0.35 1.5x} 1.0}
} -result {crossing: point '0.35 1.5x'}

test size-crossing-short {one point fails} -body {
    size_figures::failure {size_figures::crossing {0.40 0.5} 1.0}
} -result {crossing: 1 point(s), at least 2 due}

test size-stretch {the sweep to 0.35 V takes steps of 71.875 mV} -body {
    set text [size_figures::stretch "let steps = 17\nwhile k < steps\n  let vout = 1.5 - 0.05 * k\nend" 0.35]
    lindex [split $text \n] 2
} -result {  let vout = 1.5 - 0.071875 * k}

test size-stretch-no-sweep {a deck without the 50 mV step line fails} -body {
    size_figures::failure {size_figures::stretch "let steps = 17\n  let vout = 1.5 - 0.1 * k" 0.35}
} -result {swing deck: 0 'let vout = 1.5 - 0.05 * k' lines, 1 due}

test size-stretch-no-steps {a deck without its step count fails} -body {
    size_figures::failure {size_figures::stretch "  let vout = 1.5 - 0.05 * k" 0.35}
} -result {swing deck: 0 'let steps = N' lines, 1 due}

test size-deck-missing {a missing bench deck fails} -body {
    size_figures::failure {size_figures::deck /nonexistent/mc.sp "size_mc: x" 1}
} -result {/nonexistent/mc.sp: not readable (deck)}

# committed figures, from size.tcl's own runs

test size-diode-committed {the unit sweep's Vov nearest 0.30 V is block/sizing.tcl's M1 of 2 units} -body {
    dm::size::pick_diode [size_figures::units]
} -result $::bmref::m1_units

test size-sigma-committed {the sigma estimate of 6 units is block/sizing.tcl's 1.2107 %} -body {
    format %.4f [lindex [size_figures::estimate] 0]
} -result $::bmref::sigma_pct

# (gm/Id) sqrt(2) AVT / sqrt(n W L) with the device's AVT of 8.2 mV um, times the unit study's 1.032
test size-sigma-pelgrom {the sigma estimate against the kit's Pelgrom figure of the sink} -body {
    lassign [size_figures::estimate] sigma gmid
    set hand [expr {$gmid * sqrt(2.0) * $size_figures::avt_device_mvum * 1e-3 \
        / sqrt($size_figures::sink_units * $size_figures::unit_area_um2) * 100.0}]
    set ratio [expr {$sigma / $hand}]
    list [format %.3f $ratio] [size_figures::within $ratio $size_figures::sim_over_kit $size_figures::pelgrom_factor]
} -result {1.032 1}

test size-sigma-mc {the sigma estimate against 100 Monte Carlo samples of the block at tt} -body {
    set sigma [lindex [size_figures::estimate] 0]
    set sim [lindex [size_figures::benches] 0]
    list [size_figures::within $sigma $sim $size_figures::mc_factor] [format "%.4f %% over %.4f %%" $sigma $sim]
} -match glob -result {1 *}

test size-sink-committed {the sink pick on 6 units gives block/sizing.tcl's string, sigma and knee} -body {
    lassign [size_figures::sink] n sigma ss knee
    list $n [dict get $ss vb] [format %.4f $sigma] [format %.4f $knee]
} -result [list $::bmref::sink_units $::bmref::sink_vb $::bmref::sigma_pct $::bmref::sink_knee3_v]

# The knee is read at 30 uA and tt. No corner carries three times the tt current, the most being 2.27 times at
# ss_hot_rlow and 125 C, so the knee is scaled to tt, which keeps the process and temperature of the stack runs.
# In the square law Vx and the cascode's Vdsat, both set by overdrives, go as the root of the current, so the knee
# at 10 uA is the knee at 30 uA over sqrt(3). The block's 9.81 uA at tt moves it by 1 %.
test size-knee-swing {the sink's knee against the swing bench's 1 % point at tt} -body {
    set knee [expr {[lindex [size_figures::sink] 3] / sqrt($dm::size::span)}]
    set low [size_figures::crossing [lindex [size_figures::benches] 1] $size_figures::swing_limit_pct]
    list [size_figures::within $low $knee $size_figures::knee_factor] [format "%.4f V against %.4f V" $low $knee]
} -match glob -result {1 *}

# each planted bug fails the tests that hold it

test size-fault-pick-most {a pick of the most units fails the pick on known candidates in both orders} -body {
    size_figures::faulted size_pick_most.patch {size-pick-fewest-ab size-pick-fewest-ba}
} -result {{0 passed, 2 failed} {size-pick-fewest-ab size-pick-fewest-ba}}

test size-fault-nearest-far {a pick of the farthest Vov fails both orders and the committed diode} -body {
    size_figures::faulted size_nearest_far.patch {size-nearest-first size-nearest-last size-diode-committed}
} -result {{0 passed, 3 failed} {size-nearest-first size-nearest-last size-diode-committed}}

test size-fault-sigma-double {a doubled sigma fails the committed figure, the Pelgrom figure and the pick} -body {
    size_figures::faulted size_sigma_double.patch {size-pick-sigma size-sigma-committed size-sigma-pelgrom}
} -result {{0 passed, 3 failed} {size-pick-sigma size-sigma-committed size-sigma-pelgrom}}

test size-fault-knee-sign {a knee of Vx less Vdsat fails the pick and the knee limit} -body {
    size_figures::faulted size_knee_sign.patch {size-pick-fewest-ab size-pick-fewest-ba size-pick-knee-above}
} -result {{0 passed, 3 failed} {size-pick-fewest-ab size-pick-fewest-ba size-pick-knee-above}}

cleanupTests
