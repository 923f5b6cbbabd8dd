package require tcltest 2.5
namespace import -force ::tcltest::*

namespace eval bmref_test {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable runs [file join $root build run tests bmref-bench]
    variable quiet {
        {^$}
        {^Circuit: (dc|supply|rout|swing|mc|tempco|psrr|supply_sweep): }
        {^No\. of Data Rows : 1$}
        {^Note: Compatibility modes selected: hs a$}
        {^Note: Simulation executed from \.control section *$}
        {^Using SPARSE 1\.3 as Direct Linear Solver$}
        {^Doing analysis at TEMP = -?[0-9]+\.000000 and TNOM = 27\.000000$}
    }
    variable notes {
        dc_dead supply_dead rout_dead swing_dead mc_dead tempco_dead psrr_dead psrr_unresolved
        false_solution false_solution_stays mc_false tempco_false psrr_false sweep_dead sweep_false
    }
    # the solver's notes on stderr where a point is solved again by source stepping
    variable stderr_quiet {
        {^Note: Starting source stepping$}
        {^Note: Source stepping completed$}
    }
    variable decks {dc supply rout swing mc tempco psrr supply_sweep}
    # more quiet lines of a run on the kit's models
    variable schematic_quiet {
        {^option SCALE: Scale is set to 1e-06 for instance and model parameters$}
        {^( ?Reference value : +[-+0-9.e]+)+$}
    }
    variable schematic_stderr {
        {^Note: Starting dynamic gmin stepping$}
        {^Note: Dynamic gmin stepping completed$}
    }
}
source [file join $bmref_test::root sizing bmref_hand.tcl]

proc bmref_test::slurp {path} {
    set f [open $path r]
    set text [read $f]
    close $f
    return $text
}

proc bmref_test::spit {path text} {
    set f [open $path w]
    puts -nonewline $f $text
    close $f
}

# A stub of the block: output n sinks the current LAW n, in which @vdd stands for the supply and @vout for that
# output's voltage. The inner bias nodes rest on resistors to VSS, so that the benches' nodesets find them, except
# those that FORCE, a dict of node and voltage law, holds at a voltage.
proc bmref_test::stub {laws {force {}}} {
    set lines {".subckt bmref VDD VSS IOUT1 IOUT2 IOUT3 IOUT4 VSSU"}
    foreach node {vbn vcn vbp vcp vb vin nrs nd2} {
        if {[dict exists $force $node]} {
            lappend lines "B$node $node VSS V = [string map {@vdd V(VDD,VSS)} [dict get $force $node]]"
        } else {
            lappend lines "R$node $node VSS 1Meg"
        }
    }
    set n 0
    foreach law $laws {
        incr n
        lappend lines "B$n IOUT$n VSS I = [string map [list @vdd V(VDD,VSS) @vout V(IOUT$n,VSS)] $law]"
    }
    lappend lines .ends ""
    return [join $lines \n]
}

# The deck benches/DECK.sp on a stub of LAWS, run in its own folder with the settings signoff supplies, and
# without the guard include where GUARD is 0 or without a bmref cell where LAWS is empty. Returns {exit-code folder}.
proc bmref_test::simulate {deck name laws {guard 1} {force {}}} {
    variable root
    variable runs
    set lines [split [slurp [file join $root benches $deck.sp]] \n]
    set head {".param vdd=3.3" ".temp 27"}
    if {$guard} {
        lappend head ".include [file join $root benches guard.spice]"
    }
    if {[llength $laws]} {
        lappend head ".include stub.sp"
    }
    set dir [file join $runs ${deck}_$name]
    file delete -force $dir
    file mkdir $dir
    spit [file join $dir .spiceinit] "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
    if {[llength $laws]} {
        spit [file join $dir stub.sp] [stub $laws $force]
    }
    spit [file join $dir deck.sp] [join [linsert $lines 1 {*}$head] \n]
    set here [pwd]
    cd $dir
    set rc 0
    set failed [catch {exec ngspice -b deck.sp > stdout.log 2> stderr.log} msg opts]
    cd $here
    if {$failed} {
        set code [dict get $opts -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {error "ngspice did not run: $msg"}
        set rc [lindex $code 2]
    }
    return [list $rc $dir]
}

# the parsed output of DECK on a stub of LAWS and FORCE
proc bmref_test::run {deck name laws {force {}}} {
    variable quiet
    variable notes
    variable stderr_quiet
    lassign [simulate $deck $name $laws 1 $force] rc dir
    dm::figures::run_output $dir $rc $quiet $notes $stderr_quiet
}

# each note's name and the output it names
proc bmref_test::notes {out} {
    lmap n [dict get $out notes] {list [lindex $n 0] [lindex [lindex $n 1] 0]}
}

# 1, or the first way the figures of OUT differ from WANT, a dict of each name's values in the order printed;
# each value must lie within 1e-3 of its due value, relative
proc bmref_test::near {out want} {
    set got [dict create]
    foreach p [dict get $out figures] {
        dict lappend got {*}$p
    }
    if {[lsort [dict keys $got]] ne [lsort [dict keys $want]]} {
        return "figures [dict keys $got], [dict keys $want] due"
    }
    dict for {key values} $want {
        set printed [dict get $got $key]
        if {[llength $printed] != [llength $values]} {return "$key = $printed, $values due"}
        foreach g $printed v $values {
            if {abs($g - $v) > 1e-3 * max(abs($v), 1e-9)} {return "$key = $printed, $values due"}
        }
    }
    return 1
}

# 1 where the run exited non-zero or printed no figure, else what it printed
proc bmref_test::refused {rc dir} {
    if {$rc != 0} {return 1}
    set printed [regexp -all -line -inline {^[a-z][a-z0-9_]* = .*$} [slurp [file join $dir stdout.log]]]
    if {![llength $printed]} {return 1}
    return "exit 0 and $printed"
}

test bmref-dc-order {four unequal currents, each printed under its own output} -body {
    set out [bmref_test::run dc order {12.5e-6 7.25e-6 31e-6 18e-6}]
    list [bmref_test::notes $out] [bmref_test::near $out {iout_ua {12.5 7.25 31 18}}]
} -result {{} 1}

test bmref-dc-guard {0.99 uA prints 0 and a dead line, 1.01 uA prints itself} -body {
    set out [bmref_test::run dc guard {0.99e-6 1.01e-6 1.01e-6 0.99e-6}]
    list [bmref_test::notes $out] [bmref_test::near $out {iout_ua {0 1.01 1.01 0}}]
} -result {{{dc_dead IOUT1} {dc_dead IOUT4}} 1}

test bmref-supply-extremes {a rise, a fall, a peak at 3.15 V and a dip at 3.45 V over the supply} -body {
    set out [bmref_test::run supply extremes {
        {10e-6 + 2e-6 * (@vdd - 3.3)}
        {20e-6 - 1e-6 * (@vdd - 3.3)}
        {8e-6 - 10e-6 * (@vdd - 3.15) * (@vdd - 3.15)}
        {15e-6 + 20e-6 * (@vdd - 3.45) * (@vdd - 3.45)}
    }]
    list [bmref_test::notes $out] [bmref_test::near $out [list \
        i33_ua {10 20 7.775 15.45} \
        dii_pct [list 12 3 [expr {10 * 0.45 * 0.45 / 7.775 * 100}] [expr {20 * 0.45 * 0.45 / 15.45 * 100}]]]]
} -result {{} 1}

test bmref-supply-guard {0.99 uA at 3.3 V or at 3.0 V prints 100, 1.01 uA at 3.3 V or at 3.6 V is measured} -body {
    set out [bmref_test::run supply guard {
        {0.99e-6 + 10e-6 * (@vdd - 3.3) * (@vdd - 3.3)}
        {1.01e-6 + 10e-6 * (@vdd - 3.3) * (@vdd - 3.3)}
        {0.99e-6 + 2e-6 * (@vdd - 3.0)}
        {1.01e-6 + 2e-6 * (3.6 - @vdd)}
    }]
    list [bmref_test::notes $out] [bmref_test::near $out [list \
        i33_ua {0.99 1.01 1.59 1.61} \
        dii_pct [list 100 [expr {0.9 / 1.01 * 100}] 100 [expr {1.2 / 1.61 * 100}]]]]
} -result {{{supply_dead IOUT1} {supply_dead IOUT3}} 1}

test bmref-rout-order {four unequal output resistances, each printed under its own output} -body {
    set out [bmref_test::run rout order {
        {10e-6 + (@vout - 1.5) / 2e6}
        {10e-6 + (@vout - 1.5) / 50e6}
        {10e-6 + (@vout - 1.5) / 400e6}
        {10e-6 + (@vout - 1.5) / 10e6}
    }]
    list [bmref_test::notes $out] [bmref_test::near $out {rout_mohm {2 50 400 10}}]
} -result {{} 1}

test bmref-rout-falling {a current that falls as Vout rises prints a negative resistance} -body {
    set out [bmref_test::run rout falling {
        {10e-6 - (@vout - 1.5) / 20e6}
        {10e-6 + (@vout - 1.5) / 20e6}
        {10e-6 - (@vout - 1.5) / 300e6}
        {10e-6 + (@vout - 1.5) / 300e6}
    }]
    list [bmref_test::notes $out] [bmref_test::near $out {rout_mohm {-20 20 -300 300}}]
} -result {{} 1}

test bmref-rout-flat {an output whose current does not move over the step fails the run} -body {
    lassign [bmref_test::simulate rout flat {
        {10e-6 + (@vout - 1.5) / 20e6}
        {10e-6}
        {10e-6 + (@vout - 1.5) / 300e6}
        {10e-6 + (@vout - 1.5) / 30e6}
    }] rc dir
    list $rc [regexp -line {^rout_unresolved: IOUT2 } [bmref_test::slurp [file join $dir stdout.log]]]
} -result {1 1}

test bmref-rout-guard {0.99 uA at the lower current of the two steps prints 0, 1.01 uA is measured} -body {
    set out [bmref_test::run rout guard {
        {1.04e-6 + (@vout - 1.5) / 1e6}
        {1.06e-6 + (@vout - 1.5) / 1e6}
        {1.04e-6 - (@vout - 1.5) / 1e6}
        {1.06e-6 - (@vout - 1.5) / 1e6}
    }]
    list [bmref_test::notes $out] [bmref_test::near $out {rout_mohm {0 1 0 -1}}]
} -result {{{rout_dead IOUT1} {rout_dead IOUT3}} 1}

test bmref-swing-shapes {errors that grow toward 0.7 V or peak inside the sweep, of either sign} -body {
    set out [bmref_test::run swing shapes {
        {10e-6 - 3e-6 * ((1.5 - @vout) / 0.8) * ((1.5 - @vout) / 0.8)}
        {abs(@vout - 1.1) < 0.2 ? 20e-6 + 5e-6 * (1 - abs(@vout - 1.1) / 0.2) : 20e-6}
        {5e-6 + 0.5e-6 * (1.5 - @vout) / 0.8}
        {abs(@vout - 0.9) < 0.2 ? 40e-6 - 6e-6 * (1 - abs(@vout - 0.9) / 0.2) : 40e-6}
    }]
    list [bmref_test::notes $out] [bmref_test::near $out {err_pct {30 25 10 15}}]
} -result {{} 1}

# a rise A at 1.3 V and a rise B at 0.9 V, either of which may be negative
proc bmref_test::bumps {a b} {
    set up {(abs(@vout - 1.3) < 0.1 ? 1 - abs(@vout - 1.3) / 0.1 : 0)}
    set down {(abs(@vout - 0.9) < 0.1 ? 1 - abs(@vout - 0.9) / 0.1 : 0)}
    return "10e-6 * (1 + $a * $up + $b * $down)"
}

test bmref-swing-worst {a rise and a dip of unequal size in both orders: the larger is the error} -body {
    set out [bmref_test::run swing worst [list \
        [bmref_test::bumps 0.04 -0.06] [bmref_test::bumps -0.03 0.07] \
        [bmref_test::bumps 0.08 -0.05] [bmref_test::bumps -0.09 0.02]]]
    list [bmref_test::notes $out] [bmref_test::near $out {err_pct {6 7 8 9}}]
} -result {{} 1}

test bmref-swing-guard {0.99 uA at 0.7 V or at 1.5 V prints 100, 1.01 uA there is measured} -body {
    set out [bmref_test::run swing guard {
        {0.99e-6 + 1e-6 * (@vout - 0.7) / 0.8}
        {1.01e-6 + 1e-6 * (@vout - 0.7) / 0.8}
        {0.99e-6 + 1e-6 * (1.5 - @vout) / 0.8}
        {1.01e-6 + 1e-6 * (1.5 - @vout) / 0.8}
    }]
    list [bmref_test::notes $out] \
        [bmref_test::near $out [list err_pct [list 100 [expr {1 / 2.01 * 100}] 100 [expr {1 / 1.01 * 100}]]]]
} -result {{{swing_dead IOUT1} {swing_dead IOUT3}} 1}

test bmref-mc-i1-high {I1 of 10 uA over I4 of 9 uA: dii_pct is positive} -body {
    set out [bmref_test::run mc i1_high {10e-6 0.5e-6 0.5e-6 9e-6}]
    list [bmref_test::notes $out] [bmref_test::near $out [list i1_ua 10 dii_pct [expr {1 / 9.5 * 100}]]]
} -result {{} 1}

test bmref-mc-i4-high {I4 of 10 uA over I1 of 9 uA: dii_pct is negative} -body {
    set out [bmref_test::run mc i4_high {9e-6 0.5e-6 0.5e-6 10e-6}]
    list [bmref_test::notes $out] [bmref_test::near $out [list i1_ua 9 dii_pct [expr {-1 / 9.5 * 100}]]]
} -result {{} 1}

test bmref-mc-alive {I1 of 1.01 uA and I4 of 1.02 uA are measured} -body {
    set out [bmref_test::run mc alive {1.01e-6 10e-6 10e-6 1.02e-6}]
    list [bmref_test::notes $out] [bmref_test::near $out [list i1_ua 1.01 dii_pct [expr {-0.01 / 1.015 * 100}]]]
} -result {{} 1}

test bmref-mc-dead-iout1 {I1 of 0.99 uA: an mc_dead line and no figure} -body {
    set out [bmref_test::run mc dead_iout1 {0.99e-6 10e-6 10e-6 10e-6}]
    list [bmref_test::notes $out] [dict get $out figures]
} -result {{{mc_dead IOUT1}} {}}

test bmref-mc-dead-iout4 {I4 of 0.99 uA: an mc_dead line and no figure} -body {
    set out [bmref_test::run mc dead_iout4 {10e-6 10e-6 10e-6 0.99e-6}]
    list [bmref_test::notes $out] [dict get $out figures]
} -result {{{mc_dead IOUT4}} {}}

test bmref-tempco-shapes {a rise to 125 C, a fall from -40 C, a peak at 50 C and a dip at 0 C} -body {
    set out [bmref_test::run tempco shapes {
        {10e-6 * (1 + 2e-3 * (temper - 27))}
        {20e-6 * (1 - 5e-4 * (temper - 27))}
        {10e-6 * (1 - 1e-5 * (temper - 50) * (temper - 50))}
        {5e-6 * (1 + 2e-5 * temper * temper)}
    }]
    set peak [expr {0.081 / ((1 - 1e-5 * 23 * 23) * 165) * 1e6}]
    set dip [expr {2e-5 * 125 * 125 / ((1 + 2e-5 * 27 * 27) * 165) * 1e6}]
    list [bmref_test::notes $out] [bmref_test::near $out [list tc_ppm [list 2000 500 $peak $dip]]]
} -result {{} 1}

test bmref-tempco-guard {0.99 uA at 125 C or at 27 C alone prints no figure, 1.01 uA there is measured} -body {
    set out [bmref_test::run tempco guard {
        {0.99e-6 + 1e-6 * (125 - temper) / 165}
        {1.01e-6 + 1e-6 * (125 - temper) / 165}
        {0.99e-6 + 1e-10 * (temper - 27) * (temper - 27)}
        {1.01e-6 + 1e-10 * (temper - 27) * (temper - 27)}
    }]
    set fall [expr {1 / ((1.01 + 98 / 165.0) * 165) * 1e6}]
    set dip [expr {1e-4 * 98 * 98 / (1.01 * 165) * 1e6}]
    list [bmref_test::notes $out] [bmref_test::near $out [list tc_ppm [list $fall $dip]]]
} -result {{{tempco_dead IOUT1} {tempco_dead IOUT3}} 1}

# psrr of a current I0 + G V(VDD) at 3.3 V
proc bmref_test::psrr {i0 g} {
    expr {20 * log10((1 / 3.3) / (abs($g) / ($i0 + $g * 3.3)))}
}

test bmref-psrr-values {currents of known supply slope, rising and falling} -body {
    set out [bmref_test::run psrr values {
        {5e-6 + 1e-7 * @vdd}
        {10e-6 + 1e-9 * @vdd}
        {20e-6 - 1e-8 * @vdd}
        {1e-6 * @vdd}
    }]
    list [bmref_test::notes $out] [bmref_test::near $out [list psrr_10k_db [list \
        [bmref_test::psrr 5e-6 1e-7] [bmref_test::psrr 10e-6 1e-9] [bmref_test::psrr 20e-6 -1e-8] 0]]]
} -result {{} 1}

test bmref-psrr-guard {0.99 uA prints no figure, 1.01 uA is measured} -body {
    set out [bmref_test::run psrr guard {
        {0.66e-6 + 1e-7 * @vdd}
        {0.68e-6 + 1e-7 * @vdd}
        {1.32e-6 - 1e-7 * @vdd}
        {1.34e-6 - 1e-7 * @vdd}
    }]
    set db [bmref_test::psrr 0.68e-6 1e-7]
    list [bmref_test::notes $out] [bmref_test::near $out [list psrr_10k_db [list $db $db]]]
} -result {{{psrr_dead IOUT1} {psrr_dead IOUT3}} 1}

test bmref-psrr-flat {an output without ripple prints no figure and takes none from its neighbour} -body {
    set out [bmref_test::run psrr flat {
        {5e-6 + 1e-7 * @vdd}
        {10e-6}
        {20e-6 - 1e-8 * @vdd}
        {12e-6}
    }]
    list [bmref_test::notes $out] [bmref_test::near $out [list psrr_10k_db [list \
        [bmref_test::psrr 5e-6 1e-7] [bmref_test::psrr 20e-6 -1e-8]]]]
} -result {{{psrr_unresolved IOUT2} {psrr_unresolved IOUT4}} 1}

foreach deck $bmref_test::decks {
    test bmref-$deck-guard-missing {without benches/guard.spice the run stops with a guard_missing line} -body {
        lassign [bmref_test::simulate $deck guard_missing {{10e-6} {11e-6} {12e-6} {13e-6}} 0] rc dir
        list $rc [regexp -line {^guard_missing: } [bmref_test::slurp [file join $dir stdout.log]]]
    } -result {1 1}
}

set bmref_test::healthy {
    {10e-6 + 1e-6 * (@vdd - 3.3) + (@vout - 1.5) / 50e6 + 2e-9 * (temper - 27)}
    {11e-6 + 1e-6 * (@vdd - 3.3) + (@vout - 1.5) / 60e6 + 2e-9 * (temper - 27)}
    {12e-6 + 1e-6 * (@vdd - 3.3) + (@vout - 1.5) / 70e6 + 2e-9 * (temper - 27)}
    {13e-6 + 1e-6 * (@vdd - 3.3) + (@vout - 1.5) / 80e6 + 2e-9 * (temper - 27)}
}

# the note names of OUT, each once
proc bmref_test::note_names {out} {
    lsort -unique [lmap n [dict get $out notes] {lindex $n 0}]
}

# The guard's window is VSS - 0.3 V to VDD + 0.3 V on each labelled net; 10 mV inside passes, 10 mV past fails.
set bmref_test::bounds {
    low_inside {-0.29} low_past {-0.31} high_inside {@vdd + 0.29} high_past {@vdd + 0.31}
}

foreach net {vbn vcn vbp vcp vb vin nrs nd2} {
    foreach {bound law} $bmref_test::bounds {
        set past [string match *_past $bound]
        test bmref-dc-false-$net-$bound "dc with $net at $law" -body {
            set out [bmref_test::run dc false_${net}_$bound {10e-6 11e-6 12e-6 13e-6} [list $net $law]]
            list [bmref_test::note_names $out] [bmref_test::near $out [dict get {
                0 {iout_ua {10 11 12 13}}
                1 {iout_ua {0 0 0 0}}
            } $past]]
        } -result [list [expr {$past ? {false_solution false_solution_stays} : {}}] 1]
    }
}

# supply_sweep.sp's figures for IOUT1 of the healthy stub, 10 uA + 1 uA/V (VDD - 3.3 V), less the points SKIP
proc bmref_test::sweep_due {{skip {}}} {
    set due [dict create vdd_v {} iout_ua {}]
    for {set k 0} {$k <= 60} {incr k} {
        if {$k in $skip} continue
        set v [expr {3.0 + 0.01 * $k}]
        dict lappend due vdd_v $v
        dict lappend due iout_ua [expr {10.0 + ($v - 3.3)}]
    }
    return $due
}

# each deck's figures for the healthy stub, and for a false solution that stays
set bmref_test::false_due {
    supply {{} {i33_ua {10 11 12 13} dii_pct {6 5.454545 5 4.615385}}
        {false_solution false_solution_stays} {i33_ua {10 11 12 13} dii_pct {100 100 100 100}}}
    rout {{} {rout_mohm {50 60 70 80}} {false_solution false_solution_stays} {rout_mohm {0 0 0 0}}}
    swing {{} {err_pct {0.16 0.1212121 0.0952381 0.0769231}}
        {false_solution false_solution_stays} {err_pct {100 100 100 100}}}
    mc {{} {i1_ua 10 dii_pct -26.086957} {false_solution false_solution_stays mc_false} {}}
    tempco {{} {tc_ppm {200 181.81818 166.66667 153.84615}}
        {false_solution false_solution_stays tempco_false} {}}
    psrr {{} {psrr_10k_db {9.629721 10.457575 11.213346 11.908588}}
        {false_solution false_solution_stays psrr_false} {}}
}
dict set bmref_test::false_due supply_sweep [list {} [bmref_test::sweep_due] \
    {false_solution false_solution_stays sweep_false} {}]

dict for {deck due} $bmref_test::false_due {
    lassign $due inside_notes inside_figures past_notes past_figures
    foreach {bound law} $bmref_test::bounds net {vbp nrs vcp nd2} {
        set past [string match *_past $bound]
        test bmref-$deck-false-$net-$bound "$deck with $net at $law" -body {
            set out [bmref_test::run $deck false_${net}_$bound $bmref_test::healthy [list $net $law]]
            list [bmref_test::note_names $out] [bmref_test::near $out [expr {$past ? $past_figures : $inside_figures}]]
        } -result [list [expr {$past ? $past_notes : $inside_notes}] 1]
    }
}

test bmref-supply_sweep-false-one-point {a false solution at 3.3 V alone takes that point out of the sweep} -body {
    set out [bmref_test::run supply_sweep false_one_point $bmref_test::healthy \
        {vbp {abs(@vdd - 3.3) < 0.005 ? -0.5 : 1.0}}]
    list [bmref_test::notes $out] [bmref_test::near $out [bmref_test::sweep_due 30]]
} -result {{{false_solution VDD} {false_solution VDD} {false_solution_stays source} {sweep_false IOUT1}} 1}

test bmref-supply_sweep-guard {0.99 uA at 3.45 V takes that point out of the sweep with a dead line} -body {
    set out [bmref_test::run supply_sweep guard [lreplace $bmref_test::healthy 0 0 \
        {abs(@vdd - 3.45) < 0.005 ? 0.99e-6 : 10e-6 + 1e-6 * (@vdd - 3.3)}]]
    list [lmap n [dict get $out notes] {lindex $n 1}] [bmref_test::near $out [bmref_test::sweep_due 45]]
} -result {{{IOUT1 carries under the guard current at VDD 3.45 V, no figure}} 1}

test bmref-supply_sweep-alive {1.01 uA at 3.45 V is printed} -body {
    set out [bmref_test::run supply_sweep alive [lreplace $bmref_test::healthy 0 0 \
        {abs(@vdd - 3.45) < 0.005 ? 1.01e-6 : 10e-6 + 1e-6 * (@vdd - 3.3)}]]
    set due [bmref_test::sweep_due]
    dict set due iout_ua [lreplace [dict get $due iout_ua] 45 45 1.01]
    list [bmref_test::notes $out] [bmref_test::near $out $due]
} -result {{} 1}

test bmref-supply-false-one-point {a false solution at 3.6 V alone fails every output of the supply row} -body {
    set out [bmref_test::run supply false_one_point $bmref_test::healthy {vbp {@vdd > 3.55 ? -0.5 : 1.0}}]
    list [bmref_test::note_names $out] [llength [lsearch -all -index 0 [dict get $out notes] false_solution]] \
        [bmref_test::near $out {i33_ua {10 11 12 13} dii_pct {100 100 100 100}}]
} -result {{false_solution false_solution_stays} 2 1}

# dc.sp on the schematic at 3.57 V, ss_hot_rlow, in folder NAME; DROP names the instance lines of block/bmref.spice
# left out of a copy that the run includes in the block's place
proc bmref_test::dc_schematic {name {drop {}}} {
    variable root
    variable runs
    variable quiet
    variable notes
    variable stderr_quiet
    variable schematic_quiet
    variable schematic_stderr
    dict set dm::bmref_hand::corners ss_hot_rlow_357 \
        {process ss res low cap low rescap res_low__cap_low temp 125 vdd 3.57}
    set kit [file join $::env(PDK_ROOT) sky130A libs.tech combined]
    set block [file join $root block bmref.spice]
    set cells [dm::bmref_hand::cell_files [file join $root signoff bmref.toml]]
    set dir [file join $runs $name]
    set files {}
    if {[llength $drop]} {
        set lines [split [slurp $block] \n]
        foreach instance $drop {
            set hits [lsearch -all -regexp $lines "^$instance "]
            if {[llength $hits] != 1} {error "$block: [llength $hits] lines of $instance, 1 due"}
            set lines [lreplace $lines [lindex $hits 0] [lindex $hits 0]]
        }
        # ngspice's run folder is made afresh, so the copy waits beside it and is copied in
        set copy [file join $runs files $name bmref.spice]
        file mkdir [file dirname $copy]
        spit $copy [join $lines \n]
        lappend files $copy
        set cells [lreplace $cells [lsearch -exact $cells $block] [lsearch -exact $cells $block] \
            [file join $dir bmref.spice]]
    }
    set text [dm::bmref_hand::deck_text [file join $root benches dc.sp] ss_hot_rlow_357 $kit $cells]
    set rc [dm::figures::ngspice $dir dc.sp $text $files]
    return [dm::figures::run_output $dir $rc [concat $quiet $schematic_quiet] $notes \
        [concat $stderr_quiet $schematic_stderr]]
}

# the note names of OUT, the number of its figures, and how many of them lie between 22.0 uA and 22.5 uA
proc bmref_test::working {out} {
    set currents [lmap p [dict get $out figures] {lindex $p 1}]
    set working [lmap i $currents {if {$i > 22.0 && $i < 22.5} {set i} continue}]
    list [note_names $out] [llength $currents] [llength $working]
}

# The one false solution found on the schematic lies at VDD = 3.57 V, ss, 125 C, res low, on the block without its
# start-up. The first solve lands on 183.5 uA with VBP at -0.707 V and NRS at -1.360 V, and source stepping finds
# the working state of about 22.27 uA.
test bmref-dc-false-schematic {the block less XSUA and XSUB at 3.57 V, ss_hot_rlow: solved again, 22.27 uA} -body {
    bmref_test::working [bmref_test::dc_schematic dc_false_schematic {XSUA XSUB}]
} -result {false_solution 4 4}

test bmref-dc-schematic {the block at 3.57 V, ss_hot_rlow: no false solution, about 22.27 uA each output} -body {
    bmref_test::working [bmref_test::dc_schematic dc_schematic]
} -result {{} 4 4}

# the false-solution guard of DECK, each line trimmed
proc bmref_test::guard_block {deck} {
    variable root
    set lines [split [slurp [file join $root benches $deck.sp]] \n]
    set from [lsearch -regexp $lines {^\s*\* A labelled bias net outside}]
    if {$from < 0} {return "no guard block"}
    set block {}
    set depth 0
    foreach line [lrange $lines $from end] {
        set line [string trim $line]
        lappend block $line
        if {[regexp {^(while|if) } $line]} {incr depth}
        if {$line eq "end"} {
            incr depth -1
            if {$depth == 0} {return $block}
        }
    }
    return "guard block not closed"
}

test bmref-dc-guard-block-whole {dc.sp's guard block is found and closed, from its comment to its end} -body {
    set block [bmref_test::guard_block dc]
    list [llength $block] [lindex $block 3] [lindex $block end]
} -result {24 {let solve = 0} end}

foreach deck $bmref_test::decks {
    test bmref-$deck-guard-block {the deck's false-solution guard is dc.sp's, word for word} -body {
        expr {[bmref_test::guard_block $deck] eq [bmref_test::guard_block dc]}
    } -result 1
}

foreach deck $bmref_test::decks {
    test bmref-$deck-no-guard {without benches/guard.spice, dead_ua is undefined: no figure or a failed run} -body {
        bmref_test::refused {*}[bmref_test::simulate $deck no_guard $bmref_test::healthy 0]
    } -result 1

    test bmref-$deck-no-cell {without a bmref subcircuit: no figure or a failed run} -body {
        bmref_test::refused {*}[bmref_test::simulate $deck no_cell {}]
    } -result 1
}

cleanupTests
