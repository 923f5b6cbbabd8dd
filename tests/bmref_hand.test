package require tcltest 2.5
namespace import -force ::tcltest::*

namespace eval bmref_test {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable runs [file join $root build run tests bmref-hand]
    variable view [file join $root views spice dm_cascode_n_6x6x6x6x6x6_vb2s2_cc_r4_d2.spice]
    variable toml [file join $root signoff bmref.toml]
    variable titles {
        hand {bmref_hand: operating point of bmref at vout = 1.5 v}
        rout {rout: output resistance of each bmref output}
        psrr {psrr: supply rejection of each bmref output current at 10 khz}
        supply {supply: each output's current change of bmref for vdd from 3.0 v to 3.6 v}
        sweep {supply_sweep: output 1 current of bmref at 61 operating points of vdd}
    }
}
source [file join $bmref_test::root sizing bmref_hand.tcl]
set dm::bmref_hand::out $bmref_test::runs

proc bmref_test::spit {path text} {
    file mkdir [file dirname $path]
    set f [open $path w]
    puts -nonewline $f $text
    close $f
    return $path
}

proc bmref_test::slurp {path} {
    set f [open $path r]
    set text [read $f]
    close $f
    return $text
}

# an error's message, or "no error"
proc bmref_test::failure {script} {
    if {[catch {uplevel 1 $script} msg]} {return $msg}
    return "no error"
}

# the stdout of run NAME around the figure LINES
proc bmref_test::log {name lines} {
    variable titles
    set head [list "Note: Compatibility modes selected: hs a" "Circuit: [dict get $titles $name]" \
        "option SCALE: Scale is set to 1e-06 for instance and model parameters" \
        "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000" "Using SPARSE 1.3 as Direct Linear Solver" \
        " Reference value :  0.00000e+00" "No. of Data Rows : 1"]
    return "[join [list {*}$head {*}$lines "Note: Simulation executed from .control section "] \n]\n"
}

# run NAME made of the given logs, read by the script
proc bmref_test::fake {name stdout {stderr ""} {rc 0}} {
    variable runs
    set dir [file join $runs fake $name]
    file delete -force $dir
    spit [file join $dir stdout.log] $stdout
    spit [file join $dir stderr.log] $stderr
    return [dm::bmref_hand::run_result $name $dir $rc]
}

# figure lines of the benches at tt, four outputs
proc bmref_test::outputs {args} {
    set lines {}
    foreach out {1 2 3 4} {
        foreach {key value} $args {lappend lines "$key = $value"}
    }
    return $lines
}

# the hand deck's figure lines: UNITS records of bottom and cascode units, then the summary with EDITS {key line}
proc bmref_test::hand_lines {{units 6} {edits {}}} {
    set lines {}
    foreach unit [lrepeat $units bottom] {
        lappend lines "gm_us = 1.52e+01" "gmbs_us = 6.39e+00" "gds_ns = 1.21e+03" "id_ua = 1.63e+00"
    }
    foreach unit [lrepeat $units cascode] {
        lappend lines "gm_us = 1.66e+01" "gmbs_us = 6.19e+00" "gds_ns = 1.72e+01" "id_ua = 1.63e+00"
    }
    set summary {vdd_v 3.3 iout_ua 9.78 vdd_low_v 3.25 i_low_ua 9.7797 vdd_high_v 3.35 i_high_ua 9.7803
        psrr_10_db 53.6}
    dict for {key value} $summary {
        set line [expr {[dict exists $edits $key] ? [dict get $edits $key] : "$key = $value"}]
        if {$line ne ""} {lappend lines $line}
    }
    return $lines
}

# sweep records from 3.0 V to 3.6 V in steps of STEP V, the current given by the expression CURRENT of v
proc bmref_test::sweep {current {step 0.01}} {
    set records {}
    set n [expr {round(0.6 / $step)}]
    for {set k 0} {$k <= $n} {incr k} {
        set v [expr {3.0 + $k * $step}]
        lappend records [dict create vdd_v $v iout_ua [expr $current]]
    }
    return $records
}

# the file PATH with MAP applied, as NAME under the test folder
proc bmref_test::file_with {path name map} {
    variable runs
    set text [slurp $path]
    set changed [string map $map $text]
    if {$changed eq $text} {error "the map $map changes nothing in $path"}
    return [spit [file join $runs files $name [file tail $path]] $changed]
}

proc bmref_test::main {args} {
    set dm::bmref_hand::checks {}
    set dm::bmref_hand::failures 0
    return [failure [list dm::bmref_hand::main $args]]
}

# limits, inclusive, each side

foreach key {rout supply} {
    foreach {tname r ok} {
        below-lower 0.8999 0
        at-lower 0.9 1
        at-upper 1.1 1
        above-upper 1.1001 0
        half 0.5 0
        double 2.0 0
        negative -1.0 0
    } {
        test bmref-ratio-$key-$tname "$key: bench / hand = $r" -body {
            lindex [dm::bmref_hand::ratio $key [expr {$r * 16.0}] 16.0] 1
        } -result $ok
    }
}

test bmref-ratio-no-hand {a hand figure of 0 fails rather than divide} -body {
    dm::bmref_hand::ratio rout 191.2 0.0
} -result {0.0 0}

foreach {tname d ok} {
    below-lower -0.5001 0
    at-lower -0.5 1
    at-upper 0.5 1
    above-upper 0.5001 0
    half-ripple -6.02 0
    double-ripple 6.02 0
} {
    test bmref-psrr-$tname "hand DC psrr - bench psrr = $d dB" -body {
        lindex [dm::bmref_hand::psrr_difference 52.5 [expr {52.5 + $d}]] 1
    } -result $ok
}

test bmref-psrr-sign {a bench figure of the wrong sign fails} -body {
    lassign [dm::bmref_hand::psrr_difference -52.5 53.6] d ok
    list [format %.1f $d] $ok
} -result {106.1 0}

# hand figures

test bmref-rout-hand {ro_c + ro_b + (gm_c + gmbs_c) ro_c ro_b with two units in parallel each} -body {
    set recs [list {gm_us 1 gmbs_us 1 gds_ns 500 id_ua 1.0} {gm_us 1 gmbs_us 1 gds_ns 500 id_ua 1.0} \
        {gm_us 10 gmbs_us 5 gds_ns 5 id_ua 1.0} {gm_us 10 gmbs_us 5 gds_ns 5 id_ua 1.0}]
    set r [dm::bmref_hand::rout_hand $recs {iout_ua 2.0} {bottom {xu1 xu2} cascode {xu3 xu4}}]
    lmap key {gm_c_us gmbs_c_us ro_c_mohm ro_b_mohm rout_mohm} {format %.6g [dict get $r $key]}
} -result {20 10 100 1 3101}

test bmref-rout-hand-current {units that do not carry output 1's current fail} -body {
    set recs [list {gm_us 1 gmbs_us 1 gds_ns 500 id_ua 1.0} {gm_us 10 gmbs_us 5 gds_ns 5 id_ua 1.0}]
    bmref_test::failure {dm::bmref_hand::rout_hand $recs {iout_ua 2.0} {bottom xu1 cascode xu3}}
} -result {hand: the bottom units of output 1 carry 1.0 uA, not its 2.0 uA}

test bmref-rout-hand-count {a unit record short fails} -body {
    set recs [list {gm_us 1 gmbs_us 1 gds_ns 500 id_ua 1.0}]
    bmref_test::failure {dm::bmref_hand::rout_hand $recs {iout_ua 1.0} {bottom xu1 cascode xu3}}
} -result {hand: 1 unit records, 1 bottom and 1 cascode units due}

test bmref-psrr-dc {-20 log10 of (0.02 / 10) / (0.1 / 3.3)} -body {
    set p [dm::bmref_hand::psrr_dc {vdd_v 3.3 iout_ua 10.0 vdd_low_v 3.25 i_low_ua 9.99 vdd_high_v 3.35 i_high_ua 10.01
        psrr_10_db 0}]
    list [format %.6f [dict get $p slope]] [format %.4f [dict get $p psrr_db]]
} -result {0.066000 23.6091}

test bmref-psrr-dc-falling {a current that falls with the supply gives the same figure} -body {
    set p [dm::bmref_hand::psrr_dc {vdd_v 3.3 iout_ua 10.0 vdd_low_v 3.25 i_low_ua 10.01 vdd_high_v 3.35 i_high_ua 9.99
        psrr_10_db 0}]
    list [format %.6f [dict get $p slope]] [format %.4f [dict get $p psrr_db]]
} -result {-0.066000 23.6091}

test bmref-psrr-dc-flat {a current that does not move fails rather than take log10(0)} -body {
    bmref_test::failure {dm::bmref_hand::psrr_dc {vdd_v 3.3 iout_ua 10.0 vdd_low_v 3.25 i_low_ua 10.0 vdd_high_v 3.35
        i_high_ua 10.0 psrr_10_db 0}}
} -result {hand: the current does not move between 3.25 V and 3.35 V}

# the sweep's extremes, in both orders and inside

test bmref-sweep-rising {least at 3.0 V, most at 3.6 V} -body {
    set s [dm::bmref_hand::sweep_change [bmref_test::sweep {10.0 + ($v - 3.0)}]]
    list [format %.6f [dict get $s dii_pct]] [format %.2f [dict get $s vlow_v]] [format %.2f [dict get $s vhigh_v]] \
        [dict get $s points]
} -result {5.825243 3.00 3.60 61}

test bmref-sweep-falling {most at 3.0 V, least at 3.6 V} -body {
    set s [dm::bmref_hand::sweep_change [bmref_test::sweep {10.6 - ($v - 3.0)}]]
    list [format %.6f [dict get $s dii_pct]] [format %.2f [dict get $s vlow_v]] [format %.2f [dict get $s vhigh_v]]
} -result {5.825243 3.60 3.00}

test bmref-sweep-peak {a peak inside the sweep, at 3.3 V} -body {
    set s [dm::bmref_hand::sweep_change [bmref_test::sweep {abs($v - 3.3) < 1e-9 ? 11.0 : 10.0}]]
    list [format %.6f [dict get $s dii_pct]] [format %.2f [dict get $s vhigh_v]] [format %.2f [dict get $s vlow_v]]
} -result {9.090909 3.30 3.00}

test bmref-sweep-dip {a dip inside the sweep, at 3.45 V} -body {
    set s [dm::bmref_hand::sweep_change [bmref_test::sweep {abs($v - 3.45) < 1e-9 ? 9.0 : 10.0}]]
    list [format %.6f [dict get $s dii_pct]] [format %.2f [dict get $s vlow_v]] [format %.2f [dict get $s vhigh_v]]
} -result {10.000000 3.45 3.00}

test bmref-sweep-fine {a finer step passes} -body {
    format %.6f [dict get [dm::bmref_hand::sweep_change [bmref_test::sweep {10.0 + ($v - 3.0)} 0.005]] dii_pct]
} -result 5.825243

test bmref-sweep-coarse {a step of 0.02 V fails} -body {
    bmref_test::failure {dm::bmref_hand::sweep_change [bmref_test::sweep {10.0} 0.02]}
} -match glob -result {sweep: a step from 3.0 V to 3.02* V, each step up by at most 0.01 V due}

test bmref-sweep-no-nominal {a sweep without a point at 3.3 V fails} -body {
    bmref_test::failure {dm::bmref_hand::sweep_change [bmref_test::sweep {10.0} 0.008]}
} -result {sweep: no point at 3.3 V}

test bmref-sweep-short {a sweep that ends early fails} -body {
    bmref_test::failure {dm::bmref_hand::sweep_change [lrange [bmref_test::sweep {10.0}] 0 end-1]}
} -match glob -result {sweep: runs from 3.0 V to 3.59* V, 3.0 V to 3.6 V due}

test bmref-sweep-backwards {a point out of order fails} -body {
    set recs [bmref_test::sweep {10.0}]
    set recs [lreplace $recs 10 11 [lindex $recs 11] [lindex $recs 10]]
    bmref_test::failure {dm::bmref_hand::sweep_change $recs}
} -match glob -result {sweep: a step from 3.09* V to 3.11* V, each step up by at most 0.01 V due}

# run outputs

test bmref-output-rout {the bench's four figures are read} -body {
    lindex [bmref_test::fake rout [bmref_test::log rout [bmref_test::outputs rout_mohm 191.208]]] 0
} -result {{rout_mohm 191.208} {rout_mohm 191.208} {rout_mohm 191.208} {rout_mohm 191.208}}

test bmref-output-no-logs {a run folder without logs fails} -body {
    file delete -force [file join $bmref_test::runs fake none]
    dm::bmref_hand::run_result rout [file join $bmref_test::runs fake none] 0
} -returnCodes error -match glob -result {rout: */fake/none/stderr.log is missing}

test bmref-output-no-stdout {a run without stdout.log fails} -body {
    set dir [file join $bmref_test::runs fake nostdout]
    file delete -force $dir
    bmref_test::spit [file join $dir stderr.log] ""
    string map [list $dir DIR] [bmref_test::failure [list dm::bmref_hand::run_result psrr $dir 0]]
} -result {psrr: DIR/stdout.log is missing}

test bmref-output-garbled {a garbled figure fails} -body {
    set lines [lreplace [bmref_test::outputs i33_ua 9.80575 dii_pct 0.0382942] 3 3 "dii_pct = 0.03.82942"]
    bmref_test::failure {bmref_test::fake supply [bmref_test::log supply $lines]}
} -result {supply: stdout.log line 11 not parsed: dii_pct = 0.03.82942}

test bmref-output-garbled-sweep {a sweep point cut short fails} -body {
    set lines {"vdd_v = 3.0000000000e+00" "iout_ua = 2.2204580e+01" "vdd_v = 3.0100000000e+00" "iout_ua = "}
    bmref_test::failure {bmref_test::fake sweep [bmref_test::log sweep $lines]}
} -result {sweep: stdout.log line 11 not parsed: iout_ua = }

test bmref-output-missing-output {a bench with a figure of one output missing fails} -body {
    set lines [lrange [bmref_test::outputs rout_mohm 191.208] 0 2]
    bmref_test::failure {bmref_test::fake rout [bmref_test::log rout $lines]}
} -result {rout: 3 outputs, 4 due}

test bmref-output-missing-output-10 {the run at 10 Hz with a figure of one output missing fails} -body {
    set lines [lrange [bmref_test::outputs psrr_10k_db 53.612] 1 end]
    bmref_test::failure {bmref_test::fake psrr_10 [bmref_test::log psrr $lines]}
} -result {psrr_10: 3 outputs, 4 due}

test bmref-output-missing-figure {a record short of a figure fails} -body {
    set lines [lrange [bmref_test::outputs i33_ua 9.80575 dii_pct 0.0382942] 0 end-1]
    bmref_test::failure {bmref_test::fake supply [bmref_test::log supply $lines]}
} -result {supply: last record ends after 1 of 2 figures}

test bmref-output-missing-summary-figure {a hand summary without psrr_10_db fails} -body {
    bmref_test::failure {bmref_test::fake hand [bmref_test::log hand [bmref_test::hand_lines 6 {psrr_10_db ""}]]}
} -result {hand: last record ends after 6 of 7 figures}

test bmref-output-hand {the hand deck's unit records and summary are read} -body {
    lassign [bmref_test::fake hand [bmref_test::log hand [bmref_test::hand_lines]]] units summary
    list [llength $units] [dict get $summary psrr_10_db]
} -result {12 53.6}

test bmref-output-dead {a bench's dead-output note fails} -body {
    set lines [list "supply_dead: IOUT2 carries under the guard current at some VDD step, its figure prints 100" \
        {*}[bmref_test::outputs i33_ua 9.80575 dii_pct 0.0382942]]
    bmref_test::failure {bmref_test::fake supply [bmref_test::log supply $lines]}
} -result {supply: supply_dead: IOUT2 carries under the guard current at some VDD step, its figure prints 100}

test bmref-output-sweep-dead {the sweep's dead-output note fails} -body {
    set lines {"vdd_v = 3.0000000000e+00" "iout_ua = 2.2204580e+01"
        "sweep_dead: IOUT1 carries under the guard current at VDD 3.01 V, no figure"}
    bmref_test::failure {bmref_test::fake sweep [bmref_test::log sweep $lines]}
} -result {sweep: sweep_dead: IOUT1 carries under the guard current at VDD 3.01 V, no figure}

test bmref-output-sweep-false {a point of the sweep that stays in a false solution fails} -body {
    set lines {"vdd_v = 3.0000000000e+00" "iout_ua = 2.2204580e+01"
        "false_solution: VDD 3.01 VBN 1.2 VCN 2.1 VBP -0.7 VCP 1.9 VB 1.4 VIN 1.1 NRS -1.36 ND2 -0.82"
        "false_solution_stays: source stepping found no other solution"
        "sweep_false: IOUT1 stays in a false solution at VDD 3.01 V, no figure"
        "vdd_v = 3.0200000000e+00" "iout_ua = 2.2205880e+01"}
    bmref_test::failure {bmref_test::fake sweep_cold [bmref_test::log sweep $lines]}
} -result {sweep_cold: sweep_false: IOUT1 stays in a false solution at VDD 3.01 V, no figure}

test bmref-output-sweep-mended {a point of the sweep solved again is read and counted} -body {
    set lines {"vdd_v = 3.0000000000e+00" "iout_ua = 2.2204580e+01"
        "false_solution: VDD 3.01 VBN 1.2 VCN 2.1 VBP -0.7 VCP 1.9 VB 1.4 VIN 1.1 NRS -1.36 ND2 -0.82"
        "vdd_v = 3.0100000000e+00" "iout_ua = 2.2205230e+01"}
    set recs [lindex [bmref_test::fake sweep [bmref_test::log sweep $lines]] 0]
    list [lmap r $recs {dict get $r iout_ua}] [dict get $dm::bmref_hand::resolved sweep]
} -result {{2.2204580e+01 2.2205230e+01} 1}

test bmref-output-mended-elsewhere {a point solved again fails a bench run that takes no such note} -body {
    set lines [list "false_solution: VDD 3.3 VBN 1.2 VCN 2.1 VBP -0.7 VCP 1.9 VB 1.4 VIN 1.1 NRS -1.36 ND2 -0.82" \
        {*}[bmref_test::outputs rout_mohm 191.208]]
    bmref_test::failure {bmref_test::fake rout [bmref_test::log rout $lines]}
} -result {rout: stdout.log line 8 not parsed: false_solution: VDD 3.3 VBN 1.2 VCN 2.1 VBP -0.7 VCP 1.9 VB 1.4 VIN 1.1 NRS -1.36 ND2 -0.82}

test bmref-output-role-error {the hand deck's role error fails with its own line, not the exit code} -body {
    set text [bmref_test::log hand {"role_error: unit xu1 is missing or not at drain xdut.xsink.x1, gate xdut.vin, source vss"}]
    bmref_test::failure {bmref_test::fake hand "$text\nngspice-45 done\n" "" 1}
} -result {hand: role_error: unit xu1 is missing or not at drain xdut.xsink.x1, gate xdut.vin, source vss}

test bmref-output-exit {a non-zero exit fails} -body {
    bmref_test::failure {bmref_test::fake psrr [bmref_test::log psrr [bmref_test::outputs psrr_10k_db 52.4787]] "" 1}
} -match glob -result {psrr: ngspice exit code 1 *}

test bmref-output-stderr {an error on stderr fails} -body {
    set text [bmref_test::log psrr [bmref_test::outputs psrr_10k_db 52.4787]]
    bmref_test::failure {bmref_test::fake psrr $text "Error: no such vector i(vo1)\n"}
} -result {psrr: ngspice wrote to stderr: Error: no such vector i(vo1)}

test bmref-output-stderr-notes {the solver's notes of a second solve pass} -body {
    set text [bmref_test::log supply [bmref_test::outputs i33_ua 22.2498 dii_pct 0.289642]]
    set err "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n"
    dict get [lindex [lindex [bmref_test::fake supply $text $err] 0] 0] dii_pct
} -result 0.289642

test bmref-output-unknown-line {a line outside the quiet list fails} -body {
    set text [bmref_test::log rout [list "Warning: singular matrix" {*}[bmref_test::outputs rout_mohm 191.208]]]
    bmref_test::failure {bmref_test::fake rout $text}
} -result {rout: stdout.log line 8 not parsed: Warning: singular matrix}

# the view, the configuration and the decks

test bmref-view-units {output 1's units of the committed view} -body {
    dm::bmref_hand::view_units $bmref_test::view
} -result {bottom {xu1 xu14 xu29 xu46 xu61 xu74} cascode {xu7 xu23 xu36 xu39 xu52 xu68}}

test bmref-view-unit-moved {a bottom unit moved to output 2 fails} -body {
    set p [bmref_test::file_with $bmref_test::view moved {"XU14 X1 IIN S B" "XU14 X2 IIN S B"}]
    string map [list $p VIEW] [bmref_test::failure [list dm::bmref_hand::view_units $p]]
} -result {VIEW: output 1 has 5 bottom units (X1 IIN S) and 6 cascode units (OUT1 IB X1), the same number of each due}

test bmref-view-garbled {a unit line of another form fails} -body {
    set p [bmref_test::file_with $bmref_test::view garbled {"XU7 OUT1 IB X1 B sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4"
        "XU7 OUT1 IB X1 B sky130_fd_pr__nfet_g5v0d10v5 w=4"}]
    string map [list $p VIEW] [bmref_test::failure [list dm::bmref_hand::view_units $p]]
} -result {VIEW: unit line not in the form 'XUn D G S B sky130_fd_pr__nfet_g5v0d10v5 w=W l=L': XU7 OUT1 IB X1 B sky130_fd_pr__nfet_g5v0d10v5 w=4}

test bmref-view-missing {a missing view fails} -body {
    bmref_test::failure {dm::bmref_hand::view_units /nonexistent/view.spice}
} -result {/nonexistent/view.spice: not readable (schematic view of dm_cascode_n_6x6x6x6x6x6_vb2s2_cc_r4_d2)}

test bmref-cells {the block and its six views, from the configuration} -body {
    lmap path [dm::bmref_hand::cell_files $bmref_test::toml] {file tail $path}
} -result {bmref.spice dm_mirror_n_2x8_cc_r2_d1_ss.spice dm_resarray_1s2x1s4x1s8_id_r1_d1.spice dm_mirror_n_1s5x8_id_r1_d1_ss.spice dm_cascode_p_6x6x6x6x6_vb2s2_cc_r4_d1.spice dm_cascode_n_6x6x6x6x6x6_vb2s2_cc_r4_d2.spice dm_ring_p_plain_pfet_netS.spice}

test bmref-cells-no-sink {a schematic list without the sink cell fails} -body {
    set p [bmref_test::file_with $bmref_test::toml nosink {"    \"views/spice/dm_cascode_n_6x6x6x6x6x6_vb2s2_cc_r4_d2.spice\",\n" ""}]
    string map [list $p TOML] [bmref_test::failure [list dm::bmref_hand::cell_files $p]]
} -result {TOML: 0 views of dm_cascode_n_6x6x6x6x6x6_vb2s2_cc_r4_d2 in the schematic list of bmref, 1 due}

test bmref-cells-no-list {a configuration without the schematic list fails} -body {
    set p [bmref_test::file_with $bmref_test::toml nolist {"schematic = \[" "netlists = \["}]
    string map [list $p TOML] [bmref_test::failure [list dm::bmref_hand::cell_files $p]]
} -result {TOML: no schematic list of the cell bmref}

test bmref-cells-missing-file {a listed file that is missing fails} -body {
    set p [bmref_test::file_with $bmref_test::toml nofile {"block/bmref.spice" "block/nocell.spice"}]
    bmref_test::failure [list dm::bmref_hand::cell_files $p]
} -result "[file join $bmref_test::root block nocell.spice]: not readable (schematic of bmref)"

test bmref-deck-own-lib {a deck with models of its own fails} -body {
    set p [bmref_test::file_with [file join $bmref_test::root benches rout.sp] ownlib {"Vdd vdd 0 {vdd}"
        ".lib $PDK_ROOT/sky130.lib.spice ss\nVdd vdd 0 {vdd}"}]
    string map [list $p FILE] [bmref_test::failure [list dm::bmref_hand::deck_text $p tt KIT {}]]
} -result {FILE: a line of its own sets models, temperature or cells: .lib $PDK_ROOT/sky130.lib.spice ss}

test bmref-deck-no-units {a hand deck without its unit list fails} -body {
    set p [bmref_test::file_with [file join $bmref_test::root benches bmref_hand.sp] nounits {"set bottom = (" "set bottoms = ("}]
    set roles [dm::bmref_hand::view_units $bmref_test::view]
    string map [list $p FILE] [bmref_test::failure [list dm::bmref_hand::deck_text $p tt KIT {} $roles]]
} -result {FILE: 0 'set bottom = ( ... )' lines, 1 due}

test bmref-psrr-10-line {the second psrr run takes its ac line at 10 Hz in place of the deck's} -body {
    set kit [file join $::env(PDK_ROOT) sky130A libs.tech combined]
    set text [dm::bmref_hand::deck_text [file join $bmref_test::root benches psrr.sp] tt $kit {} {} \
        [dict get $dm::bmref_hand::runs psrr_10 replace]]
    list [llength [lsearch -all -exact [split $text \n] "ac lin 1 10 10"]] [string first "ac lin 1 10k" $text]
} -result {1 -1}

foreach {tname map count} {
    missing {"ac lin 1 10k 10k" "ac lin 1 10k 20k"} 0
    twice {"ac lin 1 10k 10k\n" "ac lin 1 10k 10k\nac lin 1 10k 10k\n"} 2
} {
    test bmref-psrr-10-line-$tname "a psrr deck with its ac line $tname stops the run at 10 Hz before ngspice" -body {
        set p [bmref_test::file_with [file join $bmref_test::root benches psrr.sp] ac_$tname $map]
        file delete -force [file join $bmref_test::runs psrr_10]
        set kit [file join $::env(PDK_ROOT) sky130A libs.tech combined]
        set msg [bmref_test::failure {dm::bmref_hand::simulate psrr_10 $p $kit {}}]
        list [string map [list $p FILE] $msg] [file exists [file join $bmref_test::runs psrr_10]]
    } -result [list "FILE: $count lines 'ac lin 1 10k 10k', 1 due" 0]
}

test bmref-kit-missing {a kit without a corner's file fails} -body {
    bmref_test::failure {dm::bmref_hand::corner_header ss_hot_rlow /nonexistent}
} -result {/nonexistent/continuous/parameters_fet_ss.spice: not readable (kit models at ss_hot_rlow)}

# ngspice runs

test bmref-role-mismatch {units of the reference branch given as output 1's stop the hand deck} -body {
    set cells [dm::bmref_hand::cell_files $bmref_test::toml]
    set roles [dm::bmref_hand::view_units $bmref_test::view]
    dict set roles bottom {xu0 xu13 xu26 xu49 xu62 xu75}
    set kit [file join $::env(PDK_ROOT) sky130A libs.tech combined]
    bmref_test::failure {dm::bmref_hand::simulate hand [file join $bmref_test::root benches bmref_hand.sp] $kit $cells \
        $roles}
} -result {hand: role_error: unit xu0 is missing or not at drain xdut.xsink.x1, gate xdut.vin, source vss}

test bmref-ngspice-error {a bench that ngspice cannot read fails} -body {
    set p [bmref_test::file_with [file join $bmref_test::root benches rout.sp] nocell {" 0 bmref\n" " 0 nocell\n"}]
    set cells [dm::bmref_hand::cell_files $bmref_test::toml]
    set kit [file join $::env(PDK_ROOT) sky130A libs.tech combined]
    bmref_test::failure {dm::bmref_hand::simulate rout $p $kit $cells}
} -match glob -result {rout: ngspice exit code 1 (see */rout/stdout.log, stderr.log)}

test bmref-ngspice-missing {ngspice missing from PATH fails} -setup {
    set path $::env(PATH)
    set ::env(PATH) /nonexistent
} -body {
    set cells [dm::bmref_hand::cell_files $bmref_test::toml]
    set kit [file join $::env(PDK_ROOT) sky130A libs.tech combined]
    bmref_test::failure {dm::bmref_hand::simulate rout [file join $bmref_test::root benches rout.sp] $kit $cells}
} -cleanup {
    set ::env(PATH) $path
} -match glob -result {ngspice did not run: *}

# the hand figures of the committed design, from one run of the hand deck
proc bmref_test::hand {} {
    variable root
    variable toml
    variable view
    variable hand
    if {![info exists hand]} {
        set cells [dm::bmref_hand::cell_files $toml]
        set roles [dm::bmref_hand::view_units $view]
        set kit [file join $::env(PDK_ROOT) sky130A libs.tech combined]
        lassign [dm::bmref_hand::simulate hand [file join $root benches bmref_hand.sp] $kit $cells $roles] units op
        set hand [dict merge [dm::bmref_hand::rout_hand $units $op $roles] [dm::bmref_hand::psrr_dc $op] \
            [dict create psrr_10_db [dict get $op psrr_10_db]]]
    }
    return $hand
}

# IOUT1's figures of run NAME of benches/DECK.sp, NAME's own where not given, with tests/faults/PATCH applied to
# a copy
proc bmref_test::bench {name patch {deck ""}} {
    variable root
    variable runs
    variable toml
    if {$deck eq ""} {set deck $name}
    set dir [file join $runs files [file rootname $patch]]
    file delete -force $dir
    file mkdir [file join $dir benches]
    file copy [file join $root benches $deck.sp] [file join $dir benches]
    exec patch -s -p1 -d $dir -i [file join $root tests faults $patch]
    set deck [file join $dir benches $deck.sp]
    set kit [file join $::env(PDK_ROOT) sky130A libs.tech combined]
    return [lindex [lindex [dm::bmref_hand::simulate $name $deck $kit [dm::bmref_hand::cell_files $toml]] 0] 0]
}

test bmref-bench-rout-double {a bench that takes twice the step fails the rout check} -body {
    set bench [dict get [bmref_test::bench rout bmref_rout_step_double.patch] rout_mohm]
    lassign [dm::bmref_hand::ratio rout $bench [dict get [bmref_test::hand] rout_mohm]] r ok
    list [format %.2f $r] $ok
} -result {2.00 0}

test bmref-bench-rout-sign {a bench with the two currents swapped fails the rout check} -body {
    set bench [dict get [bmref_test::bench rout bmref_rout_sign.patch] rout_mohm]
    list [expr {$bench < 0}] [dm::bmref_hand::ratio rout $bench [dict get [bmref_test::hand] rout_mohm]]
} -result {1 {0.0 0}}

test bmref-bench-psrr-double {a bench that doubles the ripple fails the psrr check at 10 Hz} -body {
    set bench [dict get [bmref_test::bench psrr_10 bmref_psrr_ripple_double.patch psrr] psrr_10k_db]
    lassign [dm::bmref_hand::psrr_difference $bench [dict get [bmref_test::hand] psrr_db]] d ok
    list [expr {abs($d - 6.02) < 0.1}] $ok
} -result {1 0}

test bmref-bench-psrr-sign {a bench figure of the wrong sign fails the psrr check at 10 Hz} -body {
    set bench [dict get [bmref_test::bench psrr_10 bmref_psrr_sign.patch psrr] psrr_10k_db]
    list [expr {$bench < 0}] [lindex [dm::bmref_hand::psrr_difference $bench [dict get [bmref_test::hand] psrr_db]] 1]
} -result {1 0}

test bmref-main-pass {the committed design passes all four checks} -body {
    list [bmref_test::main] [lmap c $dm::bmref_hand::checks {lrange $c 0 0}] \
        [lmap c $dm::bmref_hand::checks {lindex $c 2}]
} -result {{no error} {rout supply supply_cold psrr} {pass pass pass pass}}

test bmref-main-missing-kit {a missing kit stops the run before ngspice} -body {
    file delete -force [file join $bmref_test::runs hand]
    list [bmref_test::main -kit /nonexistent] [file exists [file join $bmref_test::runs hand]]
} -result {{/nonexistent/continuous/parameters_fet_fs.spice: not readable (kit models at fs_cold_rhigh)} 0}

test bmref-main-unknown-option {an unknown option fails} -body {
    bmref_test::main -corner ss
} -result {unknown option -corner (options: -toml -kit -hand_deck -rout_deck -psrr_deck -supply_deck -sweep_deck, each with a path)}

test bmref-main-no-value {an option without its value fails} -body {
    bmref_test::main -toml
} -result {option -toml has no value}

cleanupTests
