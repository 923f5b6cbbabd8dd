# tests/all.tcl -- runs every tests/*.test file with tcltest.
# Measures: passed, failed and skipped test counts over all files.
# Run from the repository root: tclsh tests/all.tcl ?tcltest options?
# Exits 1 when a test fails, a test file errors, a file reports no
# result, or no test runs; the last line is "N passed, N failed".

package require Tcl 8.6
package require tcltest 2.5

namespace eval dm_all {
    variable reported {}
    variable totals {Total 0 Passed 0 Skipped 0 Failed 0}
}

# tcltest calls this from every cleanupTests: once per sourced file (with
# running totals) and once from runAllTests (the grand totals).
proc tcltest::cleanupTestsHook {} {
    variable numTests
    set file [file normalize [info script]]
    if {$file ne [file normalize $::dm_all::self]} {
        lappend ::dm_all::reported $file
    }
    set ::dm_all::totals [array get numTests]
}

set dm_all::self [info script]
set dir [file dirname [file normalize [info script]]]
tcltest::configure -testdir $dir -file *.test -singleproc 1
if {[llength $argv]} {
    tcltest::configure {*}$argv
}

set files [lsort [lmap f [tcltest::GetMatchingFiles] {file normalize $f}]]
set code [tcltest::runAllTests]

set errors {}
if {[llength $files] == 0} {
    lappend errors "no test file matches [tcltest::configure -file] in $dir"
}
foreach f $files {
    if {$f ni $dm_all::reported} {
        lappend errors "[file tail $f] reported no result (error before\
            cleanupTests, or no cleanupTests call)"
    }
}
set passed [dict get $dm_all::totals Passed]
set failed [dict get $dm_all::totals Failed]
set skipped [dict get $dm_all::totals Skipped]
if {$code && $failed == 0 && [llength $errors] == 0} {
    lappend errors "runAllTests reported a test file error"
}
if {[dict get $dm_all::totals Total] == 0} {
    lappend errors "no test ran"
}

foreach e $errors {
    puts "test file error: $e"
}
set line "$passed passed, $failed failed"
if {$skipped} {
    append line ", $skipped skipped"
}
puts $line
exit [expr {($failed || [llength $errors]) ? 1 : 0}]
