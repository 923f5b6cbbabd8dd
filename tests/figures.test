package require tcltest 2.5
namespace import -force ::tcltest::*

namespace eval figures_test {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable quiet {{^$} {^Note: Simulation executed from \.control section *$}}
}
source [file join $figures_test::root sizing figures.tcl]

proc figures_test::parse {text {notes {}}} {
    variable quiet
    dm::figures::parse $text $quiet $notes
}

test figures-parse-figures {figures in the order printed, in ngspice's number forms} -body {
    dict get [figures_test::parse "iout_ua = 10.0097\n\nvmin_v = 0.345\nseed = 1.001000000e+03\nx_2 = -4E-06\n"] figures
} -result {{iout_ua 10.0097} {vmin_v 0.345} {seed 1.001000000e+03} {x_2 -4E-06}}

test figures-parse-notes {a listed note is kept with its line number} -body {
    dict get [figures_test::parse "iout_ua = 4.99\ncascode_dead: OUT1 carries under 5 uA\n" cascode_dead] notes
} -result {{cascode_dead {OUT1 carries under 5 uA} 2}}

test figures-parse-unlisted-note {a note whose name is not listed fails} -body {
    figures_test::parse "cascode_dead: OUT1 carries under 5 uA\n" vmin_unresolved
} -returnCodes error -result {line 1 not parsed: cascode_dead: OUT1 carries under 5 uA}

test figures-parse-garbled-number {a figure whose number is garbled fails} -body {
    figures_test::parse "iout_ua = 10.0097\nvmin_v = 0.34.5\n"
} -returnCodes error -result {line 2 not parsed: vmin_v = 0.34.5}

test figures-parse-empty-value {an echo of a missing vector, `name = ` with no number, fails} -body {
    figures_test::parse "bot_id_ua = \n"
} -returnCodes error -result {line 1 not parsed: bot_id_ua = }

test figures-parse-nan {nan is no number} -body {
    figures_test::parse "dii_pct = nan\n"
} -returnCodes error -result {line 1 not parsed: dii_pct = nan}

test figures-parse-two-values {a vector of two values on one line fails} -body {
    figures_test::parse "ia_ua = 1.0e+01 1.0e+01\n"
} -returnCodes error -result {line 1 not parsed: ia_ua = 1.0e+01 1.0e+01}

test figures-parse-unknown-line {an ngspice line outside the quiet list fails} -body {
    figures_test::parse "iout_ua = 10\nWarning: singular matrix:  check node out1\n"
} -returnCodes error -result {line 2 not parsed: Warning: singular matrix:  check node out1}

test figures-records {records and summary} -body {
    dm::figures::records {{n 0} {a 1} {n 1} {a 2} {total 2}} n {n a} total {total}
} -result {{{n 0 a 1} {n 1 a 2}} {total 2}}

test figures-records-short-middle {a record short of its last figure fails where the next one starts} -body {
    dm::figures::records {{n 0} {a 1} {b 2} {n 1} {a 2} {n 2} {a 3} {b 4}} n {n a b}
} -returnCodes error -result {record 1 ends after 2 of 3 figures}

test figures-records-short-last {a last record short of a figure fails} -body {
    dm::figures::records {{n 0} {a 1} {b 2} {n 1} {a 2}} n {n a b}
} -returnCodes error -result {last record ends after 2 of 3 figures}

test figures-records-order {a figure out of order fails} -body {
    dm::figures::records {{n 0} {b 2} {a 1}} n {n a b}
} -returnCodes error -result {figure b where a was due}

test figures-records-no-summary {a missing summary fails} -body {
    dm::figures::records {{n 0} {a 1}} n {n a} total {total}
} -returnCodes error -result {no summary record (total)}

test figures-single {each key once} -body {
    dm::figures::single {{b 2} {a 1}} {a b}
} -result {b 2 a 1}

test figures-single-missing {a missing key fails} -body {
    dm::figures::single {{a 1}} {a b}
} -returnCodes error -result {no figure b}

test figures-single-twice {a key printed twice fails} -body {
    dm::figures::single {{a 1} {a 1}} {a}
} -returnCodes error -result {figure a printed twice}

test figures-single-unexpected {an unexpected key fails} -body {
    dm::figures::single {{a 1} {c 3}} {a}
} -returnCodes error -result {unexpected figure c}

test figures-run-exit-code {a run with a non-zero exit fails before its logs are read} -setup {
    set dir [file join $figures_test::root build run tests figures exit]
    file mkdir $dir
} -body {
    dm::figures::run_output $dir 1 {}
} -returnCodes error -match glob -result {ngspice exit code 1 (see */stdout.log, stderr.log)}

test figures-run-stderr {a run with a line in stderr fails} -setup {
    set dir [file join $figures_test::root build run tests figures stderr]
    file mkdir $dir
    set f [open [file join $dir stdout.log] w]; puts $f "a = 1"; close $f
    set f [open [file join $dir stderr.log] w]; puts $f "Error: no such vector x"; close $f
} -body {
    dm::figures::run_output $dir 0 {}
} -returnCodes error -result {ngspice wrote to stderr: Error: no such vector x}

test figures-run-stderr-known {a stderr line that matches a pattern of the caller's passes} -setup {
    set dir [file join $figures_test::root build run tests figures stderr-known]
    file mkdir $dir
    set f [open [file join $dir stdout.log] w]; puts $f "a = 1"; close $f
    set f [open [file join $dir stderr.log] w]; puts $f "Note: Starting source stepping\nNote: Source stepping completed"; close $f
} -body {
    dict get [dm::figures::run_output $dir 0 {{^$}} {} {{^Note: Starting source stepping$} {^Note: Source stepping completed$}}] figures
} -result {{a 1}}

test figures-run-stderr-unknown {a stderr line beside the known ones fails} -setup {
    set dir [file join $figures_test::root build run tests figures stderr-unknown]
    file mkdir $dir
    set f [open [file join $dir stdout.log] w]; puts $f "a = 1"; close $f
    set f [open [file join $dir stderr.log] w]
    puts $f "Note: Starting source stepping\nWarning: singular matrix:  check node x\nNote: Source stepping completed"
    close $f
} -body {
    dm::figures::run_output $dir 0 {} {} {{^Note: Starting source stepping$} {^Note: Source stepping completed$}}
} -returnCodes error -result {ngspice wrote to stderr: Warning: singular matrix:  check node x}

test figures-run-missing-log {a run without its stdout log fails} -setup {
    set dir [file join $figures_test::root build run tests figures nolog]
    file delete -force $dir
    file mkdir $dir
    close [open [file join $dir stderr.log] w]
} -body {
    dm::figures::run_output $dir 0 {}
} -returnCodes error -match glob -result {*/stdout.log is missing}

cleanupTests
