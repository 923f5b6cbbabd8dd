package require tcltest 2.5
namespace import -force ::tcltest::*

namespace eval example_test {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable script [file join $root sizing example.tcl]
}

# exit code and output of the script run with ARGS
proc example_test::run {args} {
    variable script
    set rc 0
    if {[catch {exec tclsh $script {*}$args 2>@1} out opts]} {
        set code [dict get $opts -errorcode]
        set rc [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : -1}]
        set out [string trimright [regsub {child process exited abnormally$} $out ""]]
    }
    return [list $rc $out]
}

proc example_test::figure {out key} {
    if {![regexp -line "^$key = (\\S+)\$" $out -> value]} {return ""}
    return $value
}

# within 0.1 % of WANT
proc example_test::near {value want} {
    expr {[string is double -strict $value] && abs($value - $want) <= 1e-3 * abs($want)}
}

test example-defaults {the documents' example: Rs 15 kOhm and K 4, uCox 270 uA/V2} -body {
    lassign [example_test::run] rc out
    list $rc [example_test::figure $out ucox_ua_per_v2] \
        [example_test::near [example_test::figure $out rs_kohm] 15.0] \
        [example_test::near [example_test::figure $out k] 4.0]
} -result {0 270 1 1}

test example-wl {the diode's W/L gives back Vov1: W/L = 2 I / (uCox Vov1^2) = 0.8230} -body {
    lassign [example_test::run] rc out
    example_test::near [example_test::figure $out wl_diode] [expr {2 * 10e-6 / (270e-6 * 0.30 ** 2)}]
} -result 1

test example-arguments {the arguments are used: 20 uA halves Rs, Vov2 = 0.10 V makes K 9} -body {
    lassign [example_test::run -i_ua 20 -vov2 0.10] rc out
    list $rc [example_test::near [example_test::figure $out rs_kohm] 10.0] \
        [example_test::near [example_test::figure $out k] 9.0]
} -result {0 1 1}

foreach {tname value want ok} {
    rs-inside-upper 15.0149 15.0 1
    rs-past-upper 15.0151 15.0 0
    rs-inside-lower 14.9851 15.0 1
    rs-past-lower 14.9849 15.0 0
    k-past-upper 4.0041 4.0 0
    k-past-lower 3.9959 4.0 0
} {
    test example-near-$tname "$value against $want within 0.1 %" -body {
        example_test::near $value $want
    } -result $ok
}

test example-near-garbled {a figure that is no number is not near anything} -body {
    example_test::near 15.0x 15.0
} -result 0

test example-garbled-argument {a garbled value fails, naming its argument} -body {
    example_test::run -i_ua 1O
} -result {1 {example: FAIL: -i_ua '1O' is not a positive number}}

test example-missing-argument {an argument without its value fails, naming it} -body {
    example_test::run -vov1 0.30 -ucox_ua
} -result {1 {example: FAIL: option -ucox_ua has no value}}

test example-missing-argument-inside {an argument followed by the next argument fails, naming the first} -body {
    example_test::run -vov1 -vov2 0.15
} -result {1 {example: FAIL: option -vov1 has no value}}

test example-vov-order {Vov2 above Vov1 fails} -body {
    example_test::run -vov2 0.35
} -result {1 {example: FAIL: -vov1 0.30 V must exceed -vov2 0.35 V}}

test example-unknown-argument {an unknown argument fails} -body {
    example_test::run -rs 15
} -result {1 {example: FAIL: unknown option -rs (options: -vov1, -vov2, -i_ua, -ucox_ua)}}

cleanupTests
