package require tcltest 2.5
namespace import -force ::tcltest::*

namespace eval baseline_test {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable runs [file join $root build run tests baseline-hand]
    variable deck [file join $root benches baseline.sp]
    variable toml [file join $root signoff bmref.toml]
    variable kit_lib [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
}
source [file join $baseline_test::root sizing baseline_hand.tcl]
set dm::baseline_hand::out $baseline_test::runs

proc baseline_test::spit {path text} {
    file mkdir [file dirname $path]
    set f [open $path w]
    puts -nonewline $f $text
    close $f
    return $path
}

# an error's message, or "no error"
proc baseline_test::failure {script} {
    if {[catch {uplevel 1 $script} msg]} {return $msg}
    return "no error"
}

# run NAME of the deck, made of the given logs
proc baseline_test::fake {name stdout {stderr ""} {rc 0}} {
    variable runs
    set dir [file join $runs fake $name]
    file delete -force $dir
    spit [file join $dir stdout.log] $stdout
    spit [file join $dir stderr.log] $stderr
    return [dm::baseline_hand::run_result $dir $rc]
}

# The deck's output at tt, with EDITS {key line}; a line of "" drops the figure. The key bmref stands for
# bmref's four lines together.
proc baseline_test::output {{edits {}}} {
    set lines {"Circuit: baseline: the documents' resistor-biased reference beside bmref" "No. of Data Rows : 1"}
    set figs {i33_ua 1.000932323e+02 vgs_v 1.248088738e+00 i30_ua 8.702948163e+01 dii_pct 1.305158239e+01}
    dict set figs bmref [join [lmap v {1.974745143e-02 1.974745086e-02 1.974745086e-02 1.974745101e-02} {
        string cat "bmref_dii_pct = " $v
    }] \n]
    dict for {key value} $figs {
        set line [expr {[dict exists $edits $key] ? [dict get $edits $key] : \
            ($key eq "bmref" ? $value : "$key = $value")}]
        if {$line ne ""} {lappend lines $line}
    }
    lappend lines "Note: Simulation executed from .control section "
    return "[join $lines \n]\n"
}

# bmref's lines of the output, each of VALUES
proc baseline_test::bmref_lines {values} {
    join [lmap v $values {string cat "bmref_dii_pct = " $v}] \n
}

# A stub of bmref whose output n sinks the current LAW n, with @vdd for the supply. The inner bias nodes rest on
# resistors to VSS, except those that FORCE, a dict of node and voltage, holds.
proc baseline_test::stub {name laws {force {}}} {
    variable runs
    set lines {".subckt bmref VDD VSS IOUT1 IOUT2 IOUT3 IOUT4 VSSU"}
    foreach node {vbn vcn vbp vcp vb vin nrs nd2} {
        if {[dict exists $force $node]} {
            lappend lines "B$node $node VSS V = [dict get $force $node]"
        } else {
            lappend lines "R$node $node VSS 1Meg"
        }
    }
    set n 0
    foreach law $laws {
        incr n
        lappend lines "B$n IOUT$n VSS I = [string map {@vdd V(VDD,VSS)} $law]"
    }
    lappend lines .ends ""
    return [spit [file join $runs stubs $name.spice] [join $lines \n]]
}

# the committed deck on a stub of bmref at tt: {exit-code folder}
proc baseline_test::stub_run {name laws {force {}}} {
    variable runs
    variable deck
    variable kit_lib
    set text [dm::baseline_hand::deck_text $deck $kit_lib [list [stub $name $laws $force]]]
    set dir [file join $runs stub $name]
    return [list [dm::figures::ngspice $dir baseline.sp $text] $dir]
}

# the notes and the figures of a run in DIR, as printed: {{note output} ...} {{name value} ...}
proc baseline_test::printed {rc dir} {
    set res [dm::figures::run_output $dir $rc $dm::baseline_hand::quiet $dm::baseline_hand::notes \
        $dm::baseline_hand::stderr_quiet]
    list [lmap n [dict get $res notes] {list [lindex $n 0] [lindex [lindex $n 1] 0]}] [dict get $res figures]
}

# the false-solution guard blocks of benches/DECK.sp, each line trimmed
proc baseline_test::guard_blocks {deck} {
    variable root
    set f [open [file join $root benches $deck.sp] r]
    set lines [split [read $f] \n]
    close $f
    set blocks {}
    foreach from [lsearch -all -regexp $lines {^\s*\* A labelled bias net outside}] {
        set block {}
        set depth 0
        foreach line [lrange $lines $from end] {
            set line [string trim $line]
            lappend block $line
            if {[regexp {^(while|if) } $line]} {incr depth}
            if {$line eq "end"} {
                incr depth -1
                if {$depth == 0} break
            }
        }
        lappend blocks $block
    }
    return $blocks
}

# the committed deck with MAP applied, as FILE
proc baseline_test::deck_with {name map} {
    variable deck
    variable runs
    set f [open $deck r]
    set text [read $f]
    close $f
    set changed [string map $map $text]
    if {$changed eq $text} {error "the map $map changes nothing in $deck"}
    return [spit [file join $runs decks $name baseline.sp] $changed]
}

proc baseline_test::main {args} {
    set dm::baseline_hand::checks {}
    set dm::baseline_hand::failures 0
    return [failure [list dm::baseline_hand::main $args]]
}

# limits, inclusive, each side

foreach {tname sim ok} {
    below-lower 0.7499 0
    at-lower 0.75 1
    at-upper 1.0 1
    above-upper 1.0001 0
    half-of-run 0.4463 0
    double-of-run 1.7854 0
} {
    test baseline-ratio-$tname "simulated / hand = $sim" -body {
        lindex [dm::baseline_hand::ratio [expr {$sim * 16.0}] 16.0] 1
    } -result $ok
}

test baseline-ratio-no-hand {a hand figure of 0 fails rather than divide} -body {
    dm::baseline_hand::ratio 13.05 0.0
} -result {0.0 0}

foreach {tname i ok} {
    below-lower 98.999 0
    at-lower 99.0 1
    at-upper 101.0 1
    above-upper 101.001 0
} {
    test baseline-current-$tname "I(3.3 V) = $i uA against 100 uA +- 1 %" -body {
        dm::baseline_hand::current_ok $i
    } -result $ok
}

test baseline-hand {dVDD / (VDD - Vgs) = 0.3 V / 2.0 V at Vgs = 1.3 V} -body {
    format %.6f [dm::baseline_hand::hand 1.3]
} -result 15.000000

foreach {tname changes due} {
    first-larger {0.05 0.02 0.01 0.03} {0.05 1}
    last-larger {0.01 0.02 0.03 0.05} {0.05 4}
    negative-larger {0.02 -0.04 0.03 0.01} {-0.04 2}
    positive-larger {-0.02 0.04 -0.03 0.01} {0.04 2}
} {
    test baseline-largest-$tname "bmref's largest change of $changes" -body {
        dm::baseline_hand::largest $changes
    } -result $due
}

test baseline-largest-none {no change of bmref fails} -body {
    baseline_test::failure {dm::baseline_hand::largest {}}
} -result {tt: no change of bmref}

test baseline-hand-vgs-high {a Vgs at or above 3.0 V fails} -body {
    baseline_test::failure {dm::baseline_hand::hand 3.0}
} -result {tt: Vgs = 3.0 V; the hand figure needs Vgs below 3.0 V}

# the deck's output

test baseline-output-no-logs {a run folder without logs fails} -body {
    dm::baseline_hand::run_result [file join $baseline_test::runs fake none] 0
} -returnCodes error -match glob -result {tt: */fake/none/stderr.log is missing}

test baseline-output-figures {the figures are read, bmref's in the order of its outputs} -body {
    set text [baseline_test::output [list bmref [baseline_test::bmref_lines {0.04 -0.01 0.03 0.02}]]]
    set figs [baseline_test::fake clean $text]
    list [dict get $figs dii_pct] [dict get $figs bmref_dii_pct]
} -result {1.305158239e+01 {0.04 -0.01 0.03 0.02}}

test baseline-output-bmref-garbled {a garbled bmref line fails} -body {
    set text [baseline_test::output [list bmref [baseline_test::bmref_lines {0.0197 0.01.97 0.0197 0.0197}]]]
    baseline_test::failure {baseline_test::fake bmref_garbled $text}
} -result {tt: stdout.log line 8 not parsed: bmref_dii_pct = 0.01.97}

test baseline-output-bmref-three {three bmref lines fail} -body {
    set text [baseline_test::output [list bmref [baseline_test::bmref_lines {0.0197 0.0197 0.0197}]]]
    baseline_test::failure {baseline_test::fake bmref_three $text}
} -result {tt: 3 bmref_dii_pct lines, 4 due}

test baseline-output-bmref-five {five bmref lines fail} -body {
    set text [baseline_test::output [list bmref [baseline_test::bmref_lines {0.0197 0.0197 0.0197 0.0197 0.0197}]]]
    baseline_test::failure {baseline_test::fake bmref_five $text}
} -result {tt: 5 bmref_dii_pct lines, 4 due}

test baseline-output-bmref-none {no bmref line fails} -body {
    baseline_test::failure {baseline_test::fake bmref_none [baseline_test::output {bmref ""}]}
} -result {tt: 0 bmref_dii_pct lines, 4 due}

test baseline-output-bmref-dead {a dead output's note fails the run, its figure left out} -body {
    set text [baseline_test::output [list bmref [join [list [baseline_test::bmref_lines {0.0197}] \
        "baseline_dead: IOUT2 carries under the guard current at 3.3 V or 3.0 V, its bmref figure is left out" \
        [baseline_test::bmref_lines {0.0197 0.0197}]] \n]]]
    baseline_test::failure {baseline_test::fake bmref_dead $text}
} -result {tt: baseline_dead: IOUT2 carries under the guard current at 3.3 V or 3.0 V, its bmref figure is left out}

test baseline-output-false-stays {a false solution that stays fails the run, with no figure printed} -body {
    set text [join [list "false_solution: VDD 3.3 VBN 1.1 VCN 1.9 VBP -0.5" \
        "false_solution: VDD 3.3 VBN 1.1 VCN 1.9 VBP -0.5" \
        "false_solution_stays: source stepping found no other solution" \
        "baseline_false: a false solution of bmref stays at 3.3 V or 3.0 V, no figure prints"] \n]
    baseline_test::failure {baseline_test::fake false_stays "$text\n"}
} -result {tt: false_solution_stays: source stepping found no other solution}

test baseline-output-false-solved {a false solution solved again by source stepping is read as any other run} -body {
    set text "false_solution: VDD 3.0 VBN 1.1 VCN 1.9 VBP -0.5\n[baseline_test::output]"
    set err "Note: Starting source stepping\nNote: Source stepping completed\n"
    dict get [baseline_test::fake false_solved $text $err] dii_pct
} -result 1.305158239e+01

test baseline-output-garbled {a garbled figure fails} -body {
    baseline_test::failure {baseline_test::fake garbled [baseline_test::output {vgs_v {vgs_v = 1.24.8}}]}
} -result {tt: stdout.log line 4 not parsed: vgs_v = 1.24.8}

test baseline-output-empty {an echo of a missing vector, a name with no number, fails} -body {
    baseline_test::failure {baseline_test::fake empty [baseline_test::output {i30_ua {i30_ua = }}]}
} -result {tt: stdout.log line 5 not parsed: i30_ua = }

test baseline-output-missing-figure {a missing figure fails} -body {
    baseline_test::failure {baseline_test::fake missing [baseline_test::output {dii_pct ""}]}
} -result {tt: no figure dii_pct}

test baseline-output-twice {a figure printed twice fails} -body {
    baseline_test::failure {baseline_test::fake twice [baseline_test::output {i30_ua "i30_ua = 87.0\ni30_ua = 87.1"}]}
} -result {tt: figure i30_ua printed twice}

test baseline-output-unknown-line {a line outside the quiet list fails} -body {
    baseline_test::failure {baseline_test::fake warning "Warning: singular matrix\n[baseline_test::output]"}
} -result {tt: stdout.log line 1 not parsed: Warning: singular matrix}

test baseline-output-stderr {a line on stderr fails} -body {
    baseline_test::failure {baseline_test::fake stderr [baseline_test::output] "Error: &i33u: no such variable."}
} -result {tt: ngspice wrote to stderr: Error: &i33u: no such variable.}

test baseline-output-exit {a non-zero exit fails} -body {
    baseline_test::failure {baseline_test::fake exit [baseline_test::output] "" 1}
} -match glob -result {tt: ngspice exit code 1 *}

test baseline-output-no-stdout {a run without stdout.log fails} -body {
    set dir [file join $baseline_test::runs fake nostdout]
    file delete -force $dir
    baseline_test::spit [file join $dir stderr.log] ""
    string map [list $dir DIR] [baseline_test::failure [list dm::baseline_hand::run_result $dir 0]]
} -result {tt: DIR/stdout.log is missing}

test baseline-output-inconsistent {a change that the printed currents do not give fails} -body {
    set text [baseline_test::output {dii_pct {dii_pct = 1.405158239e+01}}]
    baseline_test::failure {baseline_test::fake inconsistent $text}
} -result {tt: dii_pct = 1.405158239e+01, while i33_ua and i30_ua give 13.051582 %}

test baseline-output-no-current {no current at 3.3 V fails rather than divide} -body {
    baseline_test::failure {baseline_test::fake dead [baseline_test::output {i33_ua {i33_ua = 0.0}}]}
} -result {tt: i33_ua = 0.0; the change needs a current at 3.3 V}

# the deck

test baseline-deck-own-lib {a deck with models of its own fails} -body {
    set p [baseline_test::deck_with ownlib {"Vdd vdd 0 DC 3.3" ".lib $PDK_ROOT/sky130.lib.spice ss\nVdd vdd 0 DC 3.3"}]
    string map [list $p FILE] [baseline_test::failure [list dm::baseline_hand::deck_text $p LIB {}]]
} -result {FILE: a line of its own sets models, temperature or cells: .lib $PDK_ROOT/sky130.lib.spice ss}

test baseline-deck-own-temp {a deck with a temperature of its own fails} -body {
    set p [baseline_test::deck_with owntemp {"Vdd vdd 0 DC 3.3" ".temp -40\nVdd vdd 0 DC 3.3"}]
    string map [list $p FILE] [baseline_test::failure [list dm::baseline_hand::deck_text $p LIB {}]]
} -result {FILE: a line of its own sets models, temperature or cells: .temp -40}

test baseline-deck-missing {a missing deck fails} -body {
    baseline_test::failure {dm::baseline_hand::deck_text /nonexistent/baseline.sp LIB {}}
} -result {/nonexistent/baseline.sp: not readable (baseline deck)}

test baseline-deck-no-guard {a missing dead-output guard fails} -body {
    set keep $dm::baseline_hand::guard
    set dm::baseline_hand::guard /nonexistent/guard.spice
    set msg [baseline_test::failure {dm::baseline_hand::deck_text $baseline_test::deck LIB {}}]
    set dm::baseline_hand::guard $keep
    set msg
} -result {/nonexistent/guard.spice: not readable (dead-output guard)}

test baseline-deck-guard-blocks {both false-solution guards of the deck are dc.sp's, word for word} -body {
    set dc [baseline_test::guard_blocks dc]
    lmap block [baseline_test::guard_blocks baseline] {expr {$block eq [lindex $dc 0]}}
} -result {1 1}

# the deck on a stub of bmref, one ngspice run each

test baseline-stub-dead {0.99 uA at 3.0 V or at 3.3 V leaves that output out with a note, 1.01 uA is measured} -body {
    lassign [baseline_test::printed {*}[baseline_test::stub_run dead {
        {1.01e-6 + 2e-6 * (@vdd - 3.0)}
        {0.99e-6 + 2e-6 * (@vdd - 3.0)}
        {1.01e-6 + 2e-6 * (3.3 - @vdd)}
        {0.99e-6 + 2e-6 * (3.3 - @vdd)}
    }]] notes figures
    set bmref [lmap p $figures {if {[lindex $p 0] eq "bmref_dii_pct"} {lindex $p 1} else continue}]
    list $notes [lmap p $figures {lindex $p 0}] \
        [lmap got $bmref due [list [expr {60.0 / 1.61}] [expr {-60.0 / 1.01}]] {expr {abs($got - $due) < 1e-6}}]
} -result {{{baseline_dead IOUT2} {baseline_dead IOUT4}} {i33_ua vgs_v i30_ua dii_pct bmref_dii_pct bmref_dii_pct} {1 1}}

test baseline-stub-dead-fails {the hand script fails on the stub's dead output} -body {
    set run [baseline_test::stub_run dead_hand {10e-6 10e-6 0.5e-6 10e-6}]
    baseline_test::failure [list dm::baseline_hand::run_result {*}[lreverse $run]]
} -result {tt: baseline_dead: IOUT3 carries under the guard current at 3.3 V or 3.0 V, its bmref figure is left out}

test baseline-stub-no-guard {with a guard file that defines no dead_ua, the deck stops before its first op} -body {
    set keep $dm::baseline_hand::guard
    set dm::baseline_hand::guard [baseline_test::spit [file join $baseline_test::runs stubs empty.spice] "* empty\n"]
    set run [baseline_test::stub_run no_guard {10e-6 10e-6 10e-6 10e-6}]
    set dm::baseline_hand::guard $keep
    lassign $run rc dir
    set f [open [file join $dir stdout.log] r]
    set text [read $f]
    close $f
    list $rc [regexp -all -line {^guard_missing: } $text] [regexp -all -line {^[a-z0-9_]+ = } $text]
} -result {1 1 0}

test baseline-stub-false {a bias net that stays outside the supply prints the false note and no figure} -body {
    baseline_test::printed {*}[baseline_test::stub_run false {10e-6 11e-6 12e-6 13e-6} {vbp -0.5}]
} -result {{{false_solution VDD} {false_solution VDD} {false_solution_stays source} {false_solution VDD} {false_solution VDD} {false_solution_stays source} {baseline_false a}} {}}

# the whole comparison, one ngspice run each

test baseline-main-pass {the committed deck passes at tt} -body {
    list [baseline_test::main] [lmap c $dm::baseline_hand::checks {lindex $c 2}]
} -result {{no error} {pass pass}}

test baseline-main-step-double {a step to 2.7 V doubles the change: the comparison fails, the current passes} -body {
    set p [baseline_test::deck_with step {"alter vdd dc = 3.0" "alter vdd dc = 2.7"}]
    list [baseline_test::main -deck $p] [lmap c $dm::baseline_hand::checks {lindex $c 2}]
} -result {{1 check(s) failed} {pass FAIL}}

test baseline-main-r-half {the other order: half of R fails the current, with the comparison passing} -body {
    set p [baseline_test::deck_with rhalf {"R1 nr d 20.5k" "R1 nr d 10.25k"}]
    list [baseline_test::main -deck $p] [lmap c $dm::baseline_hand::checks {lindex $c 2}]
} -result {{1 check(s) failed} {FAIL pass}}

test baseline-main-missing-kit {a missing kit file stops the run before ngspice} -body {
    file delete -force [file join $baseline_test::runs tt]
    set ran [file join $baseline_test::runs tt]
    list [baseline_test::main -kit_lib /nonexistent/sky130.lib.spice] [file exists $ran]
} -result {{/nonexistent/sky130.lib.spice: not readable (kit models)} 0}

test baseline-main-no-bmref {a configuration without bmref's schematic list stops the run before ngspice} -body {
    file delete -force [file join $baseline_test::runs tt]
    set f [open $baseline_test::toml r]
    set text [read $f]
    close $f
    set p [baseline_test::spit [file join $baseline_test::runs files nolist bmref.toml] \
        [string map {"schematic = \[" "netlists = \["} $text]]
    list [string map [list $p TOML] [baseline_test::main -toml $p]] [file exists [file join $baseline_test::runs tt]]
} -result {{TOML: no schematic list of the cell bmref} 0}

test baseline-main-unknown-option {an unknown option fails} -body {
    baseline_test::main -corner ss
} -result {unknown option -corner (options: -deck -kit_lib -toml, each with a FILE)}

test baseline-main-no-value {an option without its value fails} -body {
    baseline_test::main -deck
} -result {option -deck has no value}

cleanupTests
