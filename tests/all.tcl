package require Tcl 8.6
package require tcltest 2.5

namespace eval dm_all {
    variable reported {}
    variable totals {Total 0 Passed 0 Skipped 0 Failed 0}
}

# tcltest calls this from every cleanupTests: once per sourced file with the running totals, and once from
# runAllTests with the grand totals.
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

# the files runAllTests will source
set files {}
foreach pattern [tcltest::configure -file] {
    foreach f [glob -nocomplain -directory [tcltest::configure -testdir] -types f $pattern] {
        set skip 0
        foreach not [tcltest::configure -notfile] {
            if {[string match $not [file tail $f]]} { set skip 1 }
        }
        if {!$skip} { lappend files [file normalize $f] }
    }
}
set files [lsort -unique $files]
set code [tcltest::runAllTests]

set errors {}
if {[llength $files] == 0} {
    lappend errors "no test file matches [tcltest::configure -file] in [tcltest::configure -testdir]"
}
foreach f $files {
    if {$f ni $dm_all::reported} {
        lappend errors "[file tail $f] reported no result (error before cleanupTests, or no cleanupTests call)"
    }
}
set passed [dict get $dm_all::totals Passed]
set failed [dict get $dm_all::totals Failed]
set skipped [dict get $dm_all::totals Skipped]
if {$code && $failed == 0 && [llength $errors] == 0} {
    lappend errors "runAllTests reported a test file error"
}
if {[llength $files] && [dict get $dm_all::totals Total] == 0} {
    lappend errors "no test ran"
}

# each error is counted as one failed test, so that a broken run never prints 0 failed
foreach e $errors {
    puts "test file error: $e"
}
incr failed [llength $errors]
set line "$passed passed, $failed failed"
if {$skipped} {
    append line ", $skipped skipped"
}
puts $line
exit [expr {$failed ? 1 : 0}]
