package require Tcl 8.6

# Each runner left RUN.out (its output) and RUN.rc (its exit code) in the folder. A runner counts as one failed
# test when it did not run, exited non-zero without a failed test, ran no test, or printed no count line.
proc runner_counts {dir run} {
    set out [file join $dir $run.out]
    set rc_file [file join $dir $run.rc]
    if {![file readable $out] || ![file readable $rc_file]} {
        return [list 0 1 "did not run: no $run.out or $run.rc in $dir"]
    }
    set f [open $rc_file]
    set rc [string trim [read $f]]
    close $f
    if {![string is integer -strict $rc]} {
        return [list 0 1 "exit code '$rc' in $run.rc is not a number"]
    }
    set f [open $out]
    set lines [split [read $f] \n]
    close $f

    # the runner's own count is its last line of the form 'N passed, N failed'
    set count {}
    foreach line $lines {
        if {[regexp {^(?:[A-Za-z_-]+: )?([0-9]+) passed, ([0-9]+) failed(?:, [0-9]+ skipped)?$} $line -> p n]} {
            set count [list $p $n]
        }
    }
    if {$count eq {}} {
        return [list 0 1 "exit $rc and no 'N passed, N failed' line"]
    }
    lassign $count passed failed
    if {$passed + $failed == 0} {
        return [list 0 1 "exit $rc and no test ran"]
    }
    if {$rc != 0 && $failed == 0} {
        return [list $passed 1 "exit $rc with no failed test counted"]
    }
    return [list $passed $failed "exit $rc"]
}

if {[llength $argv] < 2} {
    puts stderr "usage: tclsh tests/total.tcl FOLDER RUN ?RUN ...?"
    puts "0 passed, 1 failed"
    exit 2
}
set dir [lindex $argv 0]
set passed 0
set failed 0
foreach run [lrange $argv 1 end] {
    lassign [runner_counts $dir $run] p n why
    puts "$run: $p passed, $n failed ($why)"
    incr passed $p
    incr failed $n
}
puts "$passed passed, $failed failed"
exit [expr {$failed ? 1 : 0}]
