package require tcltest 2.5
namespace import -force ::tcltest::*

namespace eval size_test {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable runs [file join $root build run tests size]
}
source [file join $size_test::root sizing size.tcl]

proc size_test::spit {path text} {
    file mkdir [file dirname $path]
    set f [open $path w]
    puts -nonewline $f $text
    close $f
}

# run NAME of the driver, made of the given logs; STDOUT of none leaves stdout.log out
proc size_test::fake {name stdout {stderr ""} {rc 0}} {
    variable runs
    set dir [file join $runs $name]
    file delete -force $dir
    file mkdir $dir
    if {$stdout ne "none"} {spit [file join $dir stdout.log] $stdout}
    spit [file join $dir stderr.log] $stderr
    dict set dm::unit_study::runs $name [dict create dir $dir rc $rc]
}

# a stack record with the given margins
proc size_test::stack {vb bot cas {units 4}} {
    return [dict create vb $vb bot_margin_v $bot cas_margin_v $cas units $units]
}

# dc bench output of the block: four currents, then one record per role
proc size_test::block_text {{iouts {9.8 9.8 9.8 9.8}} {roles -1}} {
    if {$roles < 0} {set roles [expr {[llength [dm::size::roles]] / 4}]}
    set lines {"Circuit: size_block: dc" "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000"}
    foreach i $iouts {lappend lines "iout_ua = $i"}
    for {set k 0} {$k < $roles} {incr k} {
        foreach key [dm::size::role_keys] {lappend lines "$key = 1.0"}
    }
    return "[join $lines \n]\n"
}

test size-margin-below {a Vds - Vdsat margin of 49.9 mV fails} -body {
    dm::size::margin_ok 0.0499
} -result 0

test size-margin-above {a Vds - Vdsat margin of 50.1 mV passes} -body {
    dm::size::margin_ok 0.0501
} -result 1

test size-compare-high-outside {a prediction 10.1 % over the bench fails} -body {
    dm::size::compare_ok 11.01 10.0
} -result 0

test size-compare-high-inside {a prediction 9.9 % over the bench passes} -body {
    dm::size::compare_ok 10.99 10.0
} -result 1

test size-compare-low-outside {a prediction 10.1 % under the bench fails} -body {
    dm::size::compare_ok 8.99 10.0
} -result 0

test size-compare-low-inside {a prediction 9.9 % under the bench passes} -body {
    dm::size::compare_ok 9.01 10.0
} -result 1

test size-compare-garbled {a bench figure that is no number fails} -body {
    dm::size::compare_ok 9.8 9.8x
} -result 0

test size-compare-dead {a dead bench figure of 0 fails} -body {
    dm::size::compare_ok 9.8 0
} -result 0

test size-sigma-above {a sigma estimate of 1.305 % fails the 1.5 % / 1.15 allowance} -body {
    dm::size::sigma_ok 1.305
} -result 0

test size-sigma-below {a sigma estimate of 1.304 % passes} -body {
    dm::size::sigma_ok 1.304
} -result 1

test size-knee-above {a knee of 0.701 V at three times the current fails} -body {
    dm::size::knee_ok 0.701
} -result 0

test size-knee-below {a knee of 0.699 V passes} -body {
    dm::size::knee_ok 0.699
} -result 1

test size-lowest-order-ab {the least bottom margin above 50 mV wins, listed first} -body {
    dict get [dm::size::pick_lowest [list [size_test::stack 1/4 0.060 0.5] [size_test::stack 1/5 0.080 0.5] \
        [size_test::stack 1/3 0.0499 0.5]]] vb
} -result 1/4

test size-lowest-order-ba {the least bottom margin above 50 mV wins, listed last} -body {
    dict get [dm::size::pick_lowest [list [size_test::stack 1/3 0.0499 0.5] [size_test::stack 1/5 0.080 0.5] \
        [size_test::stack 1/4 0.060 0.5]]] vb
} -result 1/4

test size-lowest-cascode {a string whose cascode margin is 49.9 mV is passed over} -body {
    dict get [dm::size::pick_lowest [list [size_test::stack 1/4 0.060 0.0499] [size_test::stack 1/5 0.080 0.5]]] vb
} -result 1/5

test size-lowest-none {no string above 50 mV fails} -body {
    dm::size::pick_lowest [list [size_test::stack 1/4 0.0499 0.5]]
} -returnCodes error -match glob -result {no Vb string keeps both devices 50 mV*}

test size-balanced-order-ab {the largest smaller margin wins, listed first} -body {
    dict get [dm::size::pick_balanced [list [size_test::stack 1/5 0.40 0.80] [size_test::stack 1/4 0.35 0.90]]] vb
} -result 1/5

test size-balanced-order-ba {the largest smaller margin wins, listed last} -body {
    dict get [dm::size::pick_balanced [list [size_test::stack 1/4 0.35 0.90] [size_test::stack 1/5 0.40 0.80]]] vb
} -result 1/5

test size-string-nearest {Rs of 1.1357 units takes the parallel 2, 4 and 8 series units} -body {
    lrange [dm::size::pick_string 1.1357] 0 1
} -result {dm_resarray_1s2x1s4x1s8_id_r1_d1 parallel}

test size-string-under-midpoint {Rs of 1.070 units, just nearer one unit than 8/7, takes one unit} -body {
    expr {[lindex [dm::size::pick_string 1.070] 2] == 1}
} -result 1

test size-string-over-midpoint {Rs of 1.073 units, just nearer 8/7 than one unit, takes 8/7} -body {
    expr {abs([lindex [dm::size::pick_string 1.073] 2] - 8.0 / 7) < 1e-9}
} -result 1

test size-block-clean {a clean block run gives four currents and a record per role} -body {
    size_test::fake block_clean [size_test::block_text]
    lassign [dm::size::block_result block_clean] iout recs
    list [llength $iout] [llength $recs]
} -result [list 4 [expr {[llength [dm::size::roles]] / 4}]]

test size-block-missing {a run without stdout.log fails} -body {
    size_test::fake block_missing none
    dm::size::block_result block_missing
} -returnCodes error -match glob -result {*stdout.log is missing*}

test size-block-garbled {a garbled figure line fails} -body {
    size_test::fake block_garbled [string map {{iout_ua = 9.8} {iout_ua = 9.8x}} [size_test::block_text]]
    dm::size::block_result block_garbled
} -returnCodes error -match glob -result {*not parsed: iout_ua = 9.8x*}

test size-block-stderr {a line on stderr fails} -body {
    size_test::fake block_stderr [size_test::block_text] "Warning: gmin stepping failed"
    dm::size::block_result block_stderr
} -returnCodes error -match glob -result {*ngspice wrote to stderr*}

test size-block-three {three output figures fail} -body {
    size_test::fake block_three [size_test::block_text {9.8 9.8 9.8}]
    dm::size::block_result block_three
} -returnCodes error -match glob -result {*3 iout_ua figures, 4 due*}

test size-block-dead {a dead output's note fails the run} -body {
    size_test::fake block_dead "dc_dead: IOUT1 carries under the guard current, its figure prints 0\n[size_test::block_text]"
    dm::size::block_result block_dead
} -returnCodes error -match glob -result {*not parsed: dc_dead*}

test size-block-role-short {a role record cut short fails} -body {
    set text [size_test::block_text]
    size_test::fake block_short [join [lrange [split $text \n] 0 end-3] \n]
    dm::size::block_result block_short
} -returnCodes error -match glob -result {*ends after*}

test size-stack-count {a stack run with one string too few fails} -body {
    set lines {"Circuit: size_stack: x"}
    foreach str [lrange $dm::size::strings 1 end] {
        foreach key [dm::size::stack_keys] {lappend lines "$key = 0.5"}
    }
    size_test::fake stack_short "[join $lines \n]\n"
    dm::size::stack_result stack_short
} -returnCodes error -match glob -result {*strings, * due*}

test size-exit-code {a non-zero ngspice exit fails} -body {
    size_test::fake block_rc [size_test::block_text] "" 1
    dm::size::block_result block_rc
} -returnCodes error -match glob -result {*exit code 1*}

cleanupTests
