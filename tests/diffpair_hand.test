package require tcltest 2.5
namespace import -force ::tcltest::*

namespace eval hand_test {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable runs [file join $root build run tests diffpair-hand]
    variable view [file join $root views spice dm_diffpair_n_2x2_cc_r2_d1.spice]
    variable deck [file join $root benches diffpair_hand.sp]
    variable header "row,where,value,unit,netlist"
    variable good [dict create \
        gm_tt {diffpair_gm,tt,42.7098,uS,layout} \
        gm_cold {diffpair_gm,ss_cold,52.132,uS,layout} \
        gm_hot {diffpair_gm,ff_hot,33.9258,uS,layout} \
        vos {diffpair_vos,"tt, sigma of 200 samples",1.8733236461321445,mV,layout}]
}
source [file join $hand_test::root sizing diffpair_hand.tcl]
set dm::diffpair_hand::out $hand_test::runs

proc hand_test::spit {path text} {
    file mkdir [file dirname $path]
    set f [open $path w]
    puts -nonewline $f $text
    close $f
    return $path
}

# values.csv from the good rows with EDITS {key line ...}; a line of "" drops the row
proc hand_test::values {name {edits {}} {extra {}}} {
    variable runs
    variable header
    variable good
    set rows [dict merge $good $edits]
    set lines [list $header]
    dict for {key line} $rows {
        if {$line ne ""} { lappend lines $line }
    }
    lappend lines {*}$extra
    return [spit [file join $runs fake $name values.csv] "[join $lines \n]\n"]
}

# an error's message, or "no error"
proc hand_test::failure {script} {
    if {[catch {uplevel 1 $script} msg]} {return $msg}
    return "no error"
}

proc hand_test::main {values args} {
    set dm::diffpair_hand::checks {}
    set dm::diffpair_hand::failures 0
    return [failure [list dm::diffpair_hand::main [list -values $values -view $hand_test::view {*}$args]]]
}

# limits, inclusive, each side of both

foreach {tname key sim ok} {
    gm-below-lower gm 0.7499 0
    gm-at-lower gm 0.75 1
    gm-at-upper gm 1.25 1
    gm-above-upper gm 1.2501 0
    sigma-below-lower sigma 0.8499 0
    sigma-at-lower sigma 0.85 1
    sigma-at-upper sigma 1.15 1
    sigma-above-upper sigma 1.1501 0
    gm-half gm 0.5 0
    gm-double gm 2.0 0
    sigma-half sigma 0.5 0
    sigma-double sigma 2.0 0
} {
    test hand-limit-$tname "simulated / hand = $sim on $key" -body {
        lindex [dm::diffpair_hand::ratio $key [expr {$sim * 40.0}] 40.0] 1
    } -result $ok
}

test hand-ratio-no-hand {a hand figure of 0 fails rather than divide} -body {
    dm::diffpair_hand::ratio sigma 1.9 0.0
} -result {0.0 0}

# signoff's values.csv

test hand-values-good {the tt gm and the 200-sample sigma are read; the other corners are left} -body {
    dm::diffpair_hand::signoff_values [hand_test::values good]
} -result {gm 42.7098 sigma 1.8733236461321445}

test hand-values-missing {a missing values.csv fails} -body {
    hand_test::failure {dm::diffpair_hand::signoff_values /nonexistent/values.csv}
} -result {/nonexistent/values.csv: not readable (signoff figures)}

test hand-values-garbled-number {a garbled value fails} -body {
    set p [hand_test::values garbled {gm_tt {diffpair_gm,tt,42.7.098,uS,layout}}]
    string map [list $p FILE] [hand_test::failure [list dm::diffpair_hand::signoff_values $p]]
} -result {FILE: line 2: diffpair_gm value '42.7.098' is not a number}

test hand-values-garbled-line {a line that is not five fields fails} -body {
    set p [hand_test::values short {} {{diffpair_gm,tt,42.7}}]
    string map [list $p FILE] [hand_test::failure [list dm::diffpair_hand::signoff_values $p]]
} -result {FILE: line 6 is not a row of five fields: diffpair_gm,tt,42.7}

test hand-values-header {a header other than signoff's fails} -body {
    set p [hand_test::spit [file join $hand_test::runs fake header values.csv] "row,value\ndiffpair_gm,42\n"]
    string map [list $p FILE] [hand_test::failure [list dm::diffpair_hand::signoff_values $p]]
} -result {FILE: header is not 'row,where,value,unit,netlist'}

test hand-values-no-gm-tt {gm at ss_cold and ff_hot only fails} -body {
    set p [hand_test::values nott {gm_tt ""}]
    string map [list $p FILE] [hand_test::failure [list dm::diffpair_hand::signoff_values $p]]
} -result {FILE: no row diffpair_gm at 'tt'}

test hand-values-no-sigma {no offset row fails} -body {
    set p [hand_test::values nosigma {vos ""}]
    string map [list $p FILE] [hand_test::failure [list dm::diffpair_hand::signoff_values $p]]
} -result {FILE: no row diffpair_vos at 'tt, sigma of 200 samples'}

test hand-values-other-samples {a sigma of 199 samples fails} -body {
    set p [hand_test::values n199 {vos {diffpair_vos,"tt, sigma of 199 samples",1.87,mV,layout}}]
    string map [list $p FILE] [hand_test::failure [list dm::diffpair_hand::signoff_values $p]]
} -result {FILE: line 5: diffpair_vos at 'tt, sigma of 199 samples', 'tt, sigma of 200 samples' due}

test hand-values-twice {a row that stands twice fails} -body {
    set p [hand_test::values twice {} {{diffpair_gm,tt,40.1,uS,layout}}]
    string map [list $p FILE] [hand_test::failure [list dm::diffpair_hand::signoff_values $p]]
} -result {FILE: line 6: diffpair_gm at 'tt' stands twice}

test hand-values-unit {a figure in another unit fails} -body {
    set p [hand_test::values unit {vos {diffpair_vos,"tt, sigma of 200 samples",0.0018733,V,layout}}]
    string map [list $p FILE] [hand_test::failure [list dm::diffpair_hand::signoff_values $p]]
} -result {FILE: line 5: diffpair_vos in 'V', 'mV' due}

test hand-values-schematic {a figure from the schematic, not the extracted layout, fails} -body {
    set p [hand_test::values sch {gm_tt {diffpair_gm,tt,42.7098,uS,schematic}}]
    string map [list $p FILE] [hand_test::failure [list dm::diffpair_hand::signoff_values $p]]
} -result {FILE: line 2: diffpair_gm from the 'schematic' netlist, 'layout' due}

# the schematic view

test hand-view-committed {the committed view: two units a side of 4 x 4 um, the first INP unit XU0, the first INN XU1} -body {
    set r [dm::diffpair_hand::view_units $hand_test::view]
    lmap role {inp inn} {list [dict get $r $role units] [dict get $r $role area] [dict get $r $role first]}
} -result {{2 32.0 xu0} {2 32.0 xu1}}

test hand-view-missing {a missing view fails} -body {
    hand_test::failure {dm::diffpair_hand::view_units /nonexistent/view.spice}
} -result {/nonexistent/view.spice: not readable (schematic view of dm_diffpair_n_2x2_cc_r2_d1)}

test hand-view-unequal {input devices of unequal gate area fail} -body {
    set f [open $hand_test::view]
    set text [string map {"XU3 DP INP S B sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4" "XU3 DP INP S B sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4"} [read $f]]
    close $f
    set p [hand_test::spit [file join $hand_test::runs fake unequal view.spice] $text]
    string map [list $p FILE] [hand_test::failure [list dm::diffpair_hand::view_units $p]]
} -result {FILE: gate areas differ, INP 48.0 um2 and INN 32.0 um2}

test hand-view-garbled {a unit line in another form fails} -body {
    set f [open $hand_test::view]
    set text [string map {"XU1 DN INN S B" "XU1 DN INN S S"} [read $f]]
    close $f
    set p [hand_test::spit [file join $hand_test::runs fake garbled view.spice] $text]
    string match {*unit line not in the form*XU1 DN INN S S*} [hand_test::failure [list dm::diffpair_hand::view_units $p]]
} -result 1

# the operating point and the hand figures

test hand-op-role-error {the hand deck pointed at the wrong unit stops on its role check} -body {
    set roles [dict create inp [dict create first xu0] inn [dict create first xu0]]
    string match {op: role_error: inn: unit xu0 is missing or not at drain dn, gate inn, source s} \
        [hand_test::failure [list dm::diffpair_hand::operating_point $hand_test::deck $hand_test::view $roles]]
} -result 1

# run NAME of the hand deck, made of the given logs
proc hand_test::fake {name stdout {stderr ""} {rc 0}} {
    variable runs
    set dir [file join $runs fake $name]
    file delete -force $dir
    spit [file join $dir stdout.log] $stdout
    spit [file join $dir stderr.log] $stderr
    return [dm::diffpair_hand::op_result $dir $rc]
}

# the hand deck's output, each figure 1.0 but EDITS {key text}
proc hand_test::op_text {{edits {}}} {
    set lines {"Circuit: diffpair_hand: per-unit operating point" "No. of Data Rows : 1"}
    foreach key $dm::diffpair_hand::op_keys {
        lappend lines [expr {[dict exists $edits $key] ? [dict get $edits $key] : "$key = 1.000000e+00"}]
    }
    return "[join $lines \n]\n"
}

test hand-op-clean {every figure once} -body {
    llength [hand_test::fake clean [hand_test::op_text]]
} -result 38

test hand-op-role-note {a role_error line fails the run, whatever its exit code} -body {
    hand_test::failure {hand_test::fake role "role_error: inn: unit xu0 is missing\n[hand_test::op_text]"}
} -result {op: role_error: inn: unit xu0 is missing}

test hand-op-garbled {a garbled figure fails} -body {
    string match {op: stdout.log line * not parsed: vs_v = 0.3.5} \
        [hand_test::failure {hand_test::fake garbled [hand_test::op_text {vs_v {vs_v = 0.3.5}}]}]
} -result 1

test hand-op-missing-figure {a missing figure fails} -body {
    hand_test::failure {hand_test::fake missing [hand_test::op_text {inn_vov_v ""}]}
} -result {op: no figure inn_vov_v}

test hand-op-stderr {a line on stderr fails} -body {
    hand_test::failure {hand_test::fake stderr [hand_test::op_text] "Error: no such vector"}
} -result {op: ngspice wrote to stderr: Error: no such vector}

# Operating point records around the working one: 5 uA a side, two units of 2.5 uA each, Vov 0.2 V.
proc hand_test::op {args} {
    set op [dict create idp_ua 5.0 idn_ua 5.0 inp_id_ua 2.5 inn_id_ua 2.5 inp_vov_v 0.2 inn_vov_v 0.2]
    return [dict merge $op $args]
}
set hand_test::roles [dict create inp [dict create units 2 area 32.0] inn [dict create units 2 area 32.0]]
set hand_test::kit [dict create sw_mm_vth0 8.2e-3 mismatch_factor 1 MC_MM_SWITCH 1 agauss_sigma 1.0]

test hand-figures {gm = 2 Id / Vov and sigma = sqrt(2) sw_mm_vth0 / sqrt(gate area)} -body {
    set h [dm::diffpair_hand::hand [hand_test::op] $hand_test::roles $hand_test::kit]
    list [dict get $h gm_us] [format %.6f [dict get $h sigma_mv]]
} -result {50.0 2.050000}

test hand-side-current {a side 0.011 uA off half the tail fails} -body {
    hand_test::failure {dm::diffpair_hand::hand [hand_test::op idn_ua 4.989] $hand_test::roles $hand_test::kit}
} -result {op: idn_ua = 4.989 uA, not half the tail's 10.0 uA}

test hand-side-current-inside {a side 0.009 uA off half the tail passes} -body {
    dict get [dm::diffpair_hand::hand [hand_test::op idp_ua 5.009 inp_id_ua 2.5045] $hand_test::roles $hand_test::kit] id_ua
} -result 5.0045

test hand-units-current {units whose currents do not add up to their side fail} -body {
    hand_test::failure {dm::diffpair_hand::hand [hand_test::op inn_id_ua 2.0] $hand_test::roles $hand_test::kit}
} -result {op: 2 units of inn at 2.0 uA make 4.0 uA, not idn_ua = 5.0 uA}

test hand-vov-zero {Vov of 0 V fails} -body {
    hand_test::failure {dm::diffpair_hand::hand [hand_test::op inp_vov_v 0.0 inn_vov_v 0.0] $hand_test::roles $hand_test::kit}
} -result {op: Vov = 0.0 V; the hand gm needs Vov > 0}

# the whole comparison, one ngspice run each

test hand-main-pass {the run's figures pass} -body {
    hand_test::main [hand_test::values main-pass]
} -result {no error}

test hand-main-sigma-double {an offset sigma of twice the run's fails, with gm passing} -body {
    list [hand_test::main [hand_test::values main-sigma {vos {diffpair_vos,"tt, sigma of 200 samples",3.7466,mV,layout}}]] \
        [lmap c $dm::diffpair_hand::checks {lindex $c 2}]
} -result {{1 check(s) failed} {pass FAIL}}

test hand-main-gm-double {the other order: a gm of twice the run's fails, with sigma passing} -body {
    list [hand_test::main [hand_test::values main-gm {gm_tt {diffpair_gm,tt,85.4196,uS,layout}}]] \
        [lmap c $dm::diffpair_hand::checks {lindex $c 2}]
} -result {{1 check(s) failed} {FAIL pass}}

test hand-main-missing-values {a missing values.csv stops the run before ngspice} -body {
    file delete -force [file join $hand_test::runs op]
    list [hand_test::main /nonexistent/values.csv] [file exists [file join $hand_test::runs op]]
} -result {{/nonexistent/values.csv: not readable (signoff figures)} 0}

test hand-main-missing-kit {a missing kit file stops the run before ngspice} -body {
    hand_test::main [hand_test::values kit-missing] -kit_global /nonexistent/models_global.spice
} -result {/nonexistent/models_global.spice: not readable (holds sw_mm_vth0_sky130_fd_pr__nfet_g5v0d10v5)}

test hand-main-garbled-kit {a garbled mismatch parameter stops the run before ngspice} -body {
    set f [open [file join $::env(PDK_ROOT) sky130A libs.tech combined continuous models_global.spice]]
    set text [string map {"sw_mm_vth0_sky130_fd_pr__nfet_g5v0d10v5 = 8.200e-03" "sw_mm_vth0_sky130_fd_pr__nfet_g5v0d10v5 = 8.2.00e-03"} [read $f]]
    close $f
    set p [hand_test::spit [file join $hand_test::runs fake kit models_global.spice] $text]
    string map [list $p FILE] [hand_test::main [hand_test::values kit-garbled] -kit_global $p]
} -result {FILE: sw_mm_vth0_sky130_fd_pr__nfet_g5v0d10v5 = '8.2.00e-03' is not a number}

test hand-main-pfet-kit {the kit's pfet_g5v0d10v5 parameters are read the same way} -body {
    set kit [file join $::env(PDK_ROOT) sky130A libs.tech combined]
    dict get [dm::unit_study::kit_mismatch [file join $kit sky130.lib.spice] [file join $kit continuous models_global.spice] \
        [file join $kit continuous models_fet.spice] sky130_fd_pr__pfet_g5v0d10v5] sw_mm_vth0
} -result {1.200e-02}

test hand-main-unknown-option {an unknown option fails} -body {
    hand_test::main [hand_test::values unknown] -samples 100
} -result {unknown option -samples (options: -values -view -deck -kit_lib -kit_global -kit_fet, each with a FILE)}

cleanupTests
