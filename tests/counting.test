package require tcltest
namespace import ::tcltest::*

namespace eval dm::counting {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable tmp [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] dm-counting-[pid]]
}

# Run make TARGETS with VARS from the repository root; return its exit code. The outer make's flags and its
# PYTHON_EXE stay out, so that `make test PYTHON_EXE=/nonexistent` fails only the runners it should.
proc dm::counting::make {vars args} {
    variable root
    set code [catch {exec env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL -u PYTHON_EXE make -s -C $root {*}$vars {*}$args 2>@1} out opts]
    if {!$code} { return 0 }
    set ec [dict get $opts -errorcode]
    return [expr {[lindex $ec 0] eq "CHILDSTATUS" ? [lindex $ec 2] : -1}]
}

# Add up the runners RUNS left in DIR; return {exit-code last-line}.
proc dm::counting::total {dir args} {
    variable root
    set code [catch {exec tclsh [file join $root tests total.tcl] $dir {*}$args 2>@1} out opts]
    set status 0
    if {$code} {
        set ec [dict get $opts -errorcode]
        set status [expr {[lindex $ec 0] eq "CHILDSTATUS" ? [lindex $ec 2] : -1}]
    }
    # exec adds its own line after the output of a child that exits non-zero
    set lines [lsearch -all -inline -not -exact [split [string trimright $out \n] \n] "child process exited abnormally"]
    return [list $status [lindex $lines end]]
}

# A folder NAME under the temporary directory holding FILES (name text ...).
proc dm::counting::folder {name files} {
    variable tmp
    set dir [file join $tmp $name]
    file delete -force $dir
    file mkdir $dir
    foreach {file text} $files {
        set f [open [file join $dir $file] w]
        puts -nonewline $f $text
        close $f
    }
    return $dir
}

# made-up runner outputs for total.tcl
proc dm::counting::fake {name runs} {
    set files {}
    foreach {run text rc} $runs {
        lappend files $run.out $text $run.rc "$rc\n"
    }
    return [folder $name $files]
}

set dm::counting::python_pass "import unittest\n\nclass One(unittest.TestCase):\n    def test_one(self):\n        self.assertTrue(True)\n"
set dm::counting::python_crash "import os\nimport unittest\n\nclass Crash(unittest.TestCase):\n    def test_crash(self):\n        os._exit(3)\n"
set dm::counting::tcl_pass "package require tcltest\nnamespace import ::tcltest::*\ntest one {passes} -body {expr 1} -result 1\ncleanupTests\n"
set dm::counting::tcl_crash "package require tcltest\nnamespace import ::tcltest::*\ntest crash {ends the process} -body {exit 3} -result {}\ncleanupTests\n"

test missing-python {a Python runner that cannot start counts as one failed test} -body {
    set out [file join $dm::counting::tmp missing-python]
    set rc [dm::counting::make [list TEST_OUT=$out PYTHON_EXE=/nonexistent] test-python]
    list $rc [dm::counting::total $out python]
} -result {0 {1 {0 passed, 1 failed}}}

test missing-python-layout {a layout check that cannot start counts every case cell as failed} -body {
    set out [file join $dm::counting::tmp missing-python-layout]
    dm::counting::make [list TEST_OUT=$out PYTHON_EXE=/nonexistent] test-layout
    set cases [llength [regexp -all -inline -line {^case\s+\S+} [exec cat [file join $dm::counting::root tests cases cases.tcl]]]]
    lassign [dm::counting::total $out layout] status line
    list $status [expr {$line eq "0 passed, $cases failed"}] [expr {$cases > 0}]
} -result {1 1 1}

test empty-python-list {a Python runner with no test file counts as one failed test} -body {
    set dir [dm::counting::folder empty-python {}]
    set out [file join $dm::counting::tmp empty-python-out]
    dm::counting::make [list TEST_OUT=$out PY_TESTS=$dir] test-python
    dm::counting::total $out python
} -result {1 {0 passed, 1 failed}}

test empty-tcl-list {a Tcl runner with no test file counts as one failed test} -body {
    set dir [dm::counting::folder empty-tcl {}]
    set out [file join $dm::counting::tmp empty-tcl-out]
    dm::counting::make [list TEST_OUT=$out TCL_TESTS=$dir] test-tcl
    dm::counting::total $out tcl
} -result {1 {0 passed, 1 failed}}

test crash-python-file {a Python test file that ends the process is a failure, not a silent pass} -body {
    set dir [dm::counting::folder crash-python [list test_a.py $dm::counting::python_pass test_b.py $dm::counting::python_crash]]
    set out [file join $dm::counting::tmp crash-python-out]
    dm::counting::make [list TEST_OUT=$out PY_TESTS=$dir] test-python
    dm::counting::total $out python
} -result {1 {0 passed, 1 failed}}

test crash-tcl-file {a Tcl test file that ends the process is a failure, not a silent pass} -body {
    set dir [dm::counting::folder crash-tcl [list a.test $dm::counting::tcl_pass b.test $dm::counting::tcl_crash]]
    set out [file join $dm::counting::tmp crash-tcl-out]
    dm::counting::make [list TEST_OUT=$out TCL_TESTS=$dir] test-tcl
    dm::counting::total $out tcl
} -result {1 {0 passed, 1 failed}}

test good-runners {passing runners add up} -body {
    set dir [dm::counting::folder good-python [list test_a.py $dm::counting::python_pass]]
    set tdir [dm::counting::folder good-tcl [list a.test $dm::counting::tcl_pass]]
    set out [file join $dm::counting::tmp good-out]
    dm::counting::make [list TEST_OUT=$out PY_TESTS=$dir TCL_TESTS=$tdir] test-python test-tcl
    dm::counting::total $out python tcl
} -result {0 {2 passed, 0 failed}}

test total-adds-failures {failures of two runners add up in either order} -body {
    set dir [dm::counting::fake add {a "3 passed, 1 failed\n" 1 b "2 passed, 4 failed\n" 1}]
    list [dm::counting::total $dir a b] [dm::counting::total $dir b a]
} -result {{1 {5 passed, 5 failed}} {1 {5 passed, 5 failed}}}

test total-nonzero-exit {a runner that exits 1 with 0 failed counts one failed} -body {
    dm::counting::total [dm::counting::fake exit1 {a "5 passed, 0 failed\n" 1}] a
} -result {1 {5 passed, 1 failed}}

test total-zero-exit {a runner that exits 0 with 5 passed counts as printed} -body {
    dm::counting::total [dm::counting::fake exit0 {a "5 passed, 0 failed, 2 skipped\n" 0}] a
} -result {0 {5 passed, 0 failed}}

test total-last-count-line {the runner's last count line is its own} -body {
    dm::counting::total [dm::counting::fake last {a "9 passed, 0 failed\nmore output\n1 passed, 2 failed\n" 1}] a
} -result {1 {1 passed, 2 failed}}

test total-garbled-count {a garbled count line is no count} -body {
    dm::counting::total [dm::counting::fake garbled {a "5 passed, x failed\n" 0}] a
} -result {1 {0 passed, 1 failed}}

test total-garbled-exit-code {an exit code that is not a number is a failure} -body {
    dm::counting::total [dm::counting::fake badrc {a "5 passed, 0 failed\n" zero}] a
} -result {1 {0 passed, 1 failed}}

test total-no-test-ran {a runner that reports 0 passed, 0 failed counts one failed} -body {
    dm::counting::total [dm::counting::fake none {a "0 passed, 0 failed\n" 0}] a
} -result {1 {0 passed, 1 failed}}

test total-missing-runner {a runner with no output files counts one failed} -body {
    dm::counting::total [dm::counting::fake missing {a "5 passed, 0 failed\n" 0}] a b
} -result {1 {5 passed, 1 failed}}

test total-no-runner {total with no runner named fails} -body {
    dm::counting::total [dm::counting::fake norun {}]
} -result {2 {0 passed, 1 failed}}

file delete -force $dm::counting::tmp
cleanupTests
