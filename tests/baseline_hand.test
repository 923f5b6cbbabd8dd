package require tcltest 2.5
namespace import -force ::tcltest::*

namespace eval baseline_test {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable runs [file join $root build run tests baseline-hand]
    variable deck [file join $root benches baseline.sp]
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

# the deck's output at tt, with EDITS {key line}; a line of "" drops the figure
proc baseline_test::output {{edits {}}} {
    set lines {"Circuit: baseline: the reference documents' resistor-biased reference" "No. of Data Rows : 1"}
    set figs {i33_ua 1.000932323e+02 vgs_v 1.248088738e+00 i30_ua 8.702945936e+01 dii_pct 1.305160463e+01}
    dict for {key value} $figs {
        set line [expr {[dict exists $edits $key] ? [dict get $edits $key] : "$key = $value"}]
        if {$line ne ""} {lappend lines $line}
    }
    lappend lines "Note: Simulation executed from .control section "
    return "[join $lines \n]\n"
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

test baseline-hand-vgs-high {a Vgs at or above 3.0 V fails} -body {
    baseline_test::failure {dm::baseline_hand::hand 3.0}
} -result {tt: Vgs = 3.0 V; the hand figure needs Vgs below 3.0 V}

# the deck's output

test baseline-output-no-logs {a run folder without logs fails} -body {
    dm::baseline_hand::run_result [file join $baseline_test::runs fake none] 0
} -returnCodes error -match glob -result {tt: */fake/none/stderr.log is missing}

test baseline-output-figures {the figures are read} -body {
    dict get [baseline_test::fake clean [baseline_test::output]] dii_pct
} -result 1.305160463e+01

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
    set text [baseline_test::output {dii_pct {dii_pct = 1.405160463e+01}}]
    baseline_test::failure {baseline_test::fake inconsistent $text}
} -result {tt: dii_pct = 1.405160463e+01, while i33_ua and i30_ua give 13.051605 %}

test baseline-output-no-current {no current at 3.3 V fails rather than divide} -body {
    baseline_test::failure {baseline_test::fake dead [baseline_test::output {i33_ua {i33_ua = 0.0}}]}
} -result {tt: i33_ua = 0.0; the change needs a current at 3.3 V}

# the deck

test baseline-deck-own-lib {a deck with models of its own fails} -body {
    set p [baseline_test::deck_with ownlib {"Vdd vdd 0 DC 3.3" ".lib $PDK_ROOT/sky130.lib.spice ss\nVdd vdd 0 DC 3.3"}]
    string map [list $p FILE] [baseline_test::failure [list dm::baseline_hand::deck_text $p LIB]]
} -result {FILE: a line of its own sets models or temperature: .lib $PDK_ROOT/sky130.lib.spice ss}

test baseline-deck-own-temp {a deck with a temperature of its own fails} -body {
    set p [baseline_test::deck_with owntemp {"Vdd vdd 0 DC 3.3" ".temp -40\nVdd vdd 0 DC 3.3"}]
    string map [list $p FILE] [baseline_test::failure [list dm::baseline_hand::deck_text $p LIB]]
} -result {FILE: a line of its own sets models or temperature: .temp -40}

test baseline-deck-missing {a missing deck fails} -body {
    baseline_test::failure {dm::baseline_hand::deck_text /nonexistent/baseline.sp LIB}
} -result {/nonexistent/baseline.sp: not readable (baseline deck)}

# the whole comparison, one ngspice run each

test baseline-main-pass {the committed deck passes at tt} -body {
    list [baseline_test::main] [lmap c $dm::baseline_hand::checks {lindex $c 2}]
} -result {{no error} {pass pass}}

test baseline-main-step-double {a step to 2.7 V doubles the change: the comparison fails, the current passes} -body {
    set p [baseline_test::deck_with step {"alter vdd dc = 3.0" "alter vdd dc = 2.7"}]
    list [baseline_test::main -deck $p] [lmap c $dm::baseline_hand::checks {lindex $c 2}]
} -result {{1 check(s) failed} {pass FAIL}}

test baseline-main-r-half {the other order: half of R fails the current, with the comparison passing} -body {
    set p [baseline_test::deck_with rhalf {"R1 vdd d 20.5k" "R1 vdd d 10.25k"}]
    list [baseline_test::main -deck $p] [lmap c $dm::baseline_hand::checks {lindex $c 2}]
} -result {{1 check(s) failed} {FAIL pass}}

test baseline-main-missing-kit {a missing kit file stops the run before ngspice} -body {
    file delete -force [file join $baseline_test::runs tt]
    set ran [file join $baseline_test::runs tt]
    list [baseline_test::main -kit_lib /nonexistent/sky130.lib.spice] [file exists $ran]
} -result {{/nonexistent/sky130.lib.spice: not readable (kit models)} 0}

test baseline-main-unknown-option {an unknown option fails} -body {
    baseline_test::main -corner ss
} -result {unknown option -corner (options: -deck -kit_lib, each with a FILE)}

test baseline-main-no-value {an option without its value fails} -body {
    baseline_test::main -deck
} -result {option -deck has no value}

cleanupTests
