package require tcltest 2.5
namespace import -force ::tcltest::*

namespace eval startup_test {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable runs [file join $root build run tests startup-bench]
    variable quiet {
        {^$}
        {^Circuit: startup: }
        {^No\. of Data Rows : [0-9]+$}
        {^Note: Compatibility modes selected: hs a$}
        {^Note: Simulation executed from \.control section *$}
        {^Using SPARSE 1\.3 as Direct Linear Solver$}
        {^Doing analysis at TEMP = 27\.000000 and TNOM = 27\.000000$}
        {^Operating point simulation skipped by 'uic',$}
        {^  now using transient initial conditions\.$}
    }
    variable notes {
        startup_dead startup_off startup_false startup_stopped startup_selftest
        false_solution false_solution_stays guard_missing
    }
    variable stderr_quiet {
        {^Note: vdd: dc value used for op instead of transient time=0 value\.$}
        {^Note: Starting source stepping$}
        {^Note: Source stepping completed$}
    }
    variable ramps {10u 10e-6 1m 1e-3}
    # the labelled nets at a working point of the 3.3 V supply
    variable nets {vbn 1.1 vcn 1.9 vbp 1.9 vcp 1.5 vb 1.25 vin 1.0 nrs 0.2 nd2 0.3}
    variable healthy {10e-6 11e-6 12e-6 13e-6}
}
source [file join $startup_test::root sizing figures.tcl]

proc startup_test::slurp {path} {
    set f [open $path r]
    set text [read $f]
    close $f
    return $text
}

proc startup_test::spit {path text} {
    set f [open $path w]
    puts -nonewline $f $text
    close $f
}

# the sign-off time step of RAMP in us
proc startup_test::step {ramp} {
    variable ramps
    expr {min([dict get $ramps $ramp] / 100, 0.5e-6) * 1e6}
}

# A law that holds REF at time 0, which the reference operating point sees, and from 1 ps on follows POINTS, pairs
# of time in us after the end of RAMP and value, straight between them. It holds the first value until the first
# pair and the last value after the last pair. The last value is repeated at 1 s, because an ngspice pwl goes on
# along its last segment past its last point.
proc startup_test::wave {ramp ref points} {
    variable ramps
    set tramp [dict get $ramps $ramp]
    set pairs [list 0 $ref 1e-12 [lindex $points 1]]
    foreach {t y} $points {
        lappend pairs [format %.9g [expr {$tramp + $t * 1e-6}]] $y
    }
    lappend pairs 1 [lindex $points end]
    return "pwl(time, [join $pairs {, }])"
}

# a current of REF in the reference, 0 from 1 ps until FROM us after the ramp and straight up to REF at TO us, so
# that it crosses 90 % at FROM + 0.9 (TO - FROM) us
proc startup_test::rise {ramp ref from to} {
    wave $ramp $ref [list $from 0 $to $ref]
}

# A stub of the block from SPEC: out, the four sink currents in port order; vssu, the current from VDD into VSSU,
# which reads positive; force, a dict of labelled net and voltage law; free, labelled nets left to the extra
# lines; extra, more lines of the subcircuit.
proc startup_test::stub {spec} {
    variable nets
    set lines {".subckt bmref VDD VSS IOUT1 IOUT2 IOUT3 IOUT4 VSSU"}
    foreach {net law} $nets {
        if {[dict exists $spec free] && $net in [dict get $spec free]} continue
        if {[dict exists $spec force $net]} {
            set law [dict get $spec force $net]
        }
        lappend lines "B$net $net VSS V = $law"
    }
    set n 0
    foreach law [dict get $spec out] {
        incr n
        lappend lines "B$n IOUT$n VSS I = $law"
    }
    lappend lines "Bsu VDD VSSU I = [dict get $spec vssu]" {*}[dict get $spec extra] .ends
    return $lines
}

# The deck on a stub of SPEC after RAMP (10u or 1m), run in its own folder NAME with the settings signoff
# supplies. SPEC may also name another deck, or guard 0 to leave out benches/guard.spice. Returns {exit-code folder}.
proc startup_test::simulate {name ramp spec} {
    variable root
    variable runs
    variable healthy
    set spec [dict merge [list out $healthy vssu 0 force {} extra {} guard 1 \
        deck [file join $root benches startup.sp]] $spec]
    set lines [split [slurp [dict get $spec deck]] \n]
    set head [list ".param vdd=3.3" ".param tramp=$ramp" ".temp 27"]
    if {[dict get $spec guard]} {
        lappend head ".include [file join $root benches guard.spice]"
    }
    lappend head {*}[stub $spec]
    set dir [file join $runs $name]
    set rc [dm::figures::ngspice $dir deck.sp [join [linsert $lines 1 {*}$head] \n]]
    return [list $rc $dir]
}

# the parsed output of the deck on a stub of SPEC after RAMP
proc startup_test::run {name ramp {spec {}}} {
    variable quiet
    variable notes
    variable stderr_quiet
    lassign [simulate $name $ramp $spec] rc dir
    dm::figures::run_output $dir $rc $quiet $notes $stderr_quiet
}

# The figures of OUT as a dict. The deck prints selftest_na, the t90_us of each output in port order and isu_na, in
# that order, and any other order or count fails.
proc startup_test::figures {out} {
    set keys [lmap p [dict get $out figures] {lindex $p 0}]
    if {$keys ne {selftest_na t90_us t90_us t90_us t90_us isu_na}} {
        dm::figures::fail "figures $keys; selftest_na, four t90_us and isu_na due"
    }
    set values [lmap p [dict get $out figures] {lindex $p 1}]
    dict create selftest_na [lindex $values 0] t90_us [lrange $values 1 4] isu_na [lindex $values 5]
}

# 1, or the first way the figures of OUT miss. Each t90 lies within one time STEP (us) before its crossing in
# CROSSINGS, at the crossing at most, and never below 0; isu within 1e-3 of ISU (nA), relative; the self-test
# within 1e-3 of 1000 nA.
proc startup_test::check {out crossings step isu} {
    set f [figures $out]
    set t90 [dict get $f t90_us]
    foreach t $t90 c $crossings {
        if {$t < 0 || $t > $c + 1e-6 || $t < $c - $step - 1e-6} {
            return "t90_us = $t90, crossings $crossings due within $step us"
        }
    }
    if {abs([dict get $f isu_na] - $isu) > 1e-3 * max(abs($isu), 1e-3)} {
        return "isu_na = [dict get $f isu_na], $isu due"
    }
    if {abs([dict get $f selftest_na] - 1000) > 1} {
        return "selftest_na = [dict get $f selftest_na], 1000 due"
    }
    return 1
}

# each note of OUT as its name and words
proc startup_test::notes {out} {
    lmap n [dict get $out notes] {lrange $n 0 1}
}

# the note names of OUT, each once
proc startup_test::note_names {out} {
    lsort -unique [lmap n [dict get $out notes] {lindex $n 0}]
}

# the off note of output N
proc startup_test::off {n} {
    list startup_off "IOUT$n ends the run more than 10 % from its reference"
}

# healthy runs

foreach ramp {10u 1m} {
    test startup-healthy-$ramp "four steady outputs after the $ramp ramp: t90 0 each, no VSSU current" -body {
        set out [startup_test::run healthy_$ramp $ramp]
        list [startup_test::notes $out] [startup_test::check $out {0 0 0 0} [startup_test::step $ramp] 0]
    } -result {{} 1}
}

# t90

foreach {ramp under over} {10u 19.95 20.15 1m 19.75 20.75} {
    test startup-limit-$ramp "crossings $under us and $over us after the $ramp ramp: t90 under and over 20 us" -body {
        set out [startup_test::run limit_$ramp $ramp [list out [list \
            [startup_test::rise $ramp 10e-6 [expr {$under - 9}] [expr {$under + 1}]] \
            [startup_test::rise $ramp 11e-6 [expr {$over - 9}] [expr {$over + 1}]] \
            12e-6 13e-6]]]
        set t90 [dict get [startup_test::figures $out] t90_us]
        set due [startup_test::check $out [list $under $over 0 0] [startup_test::step $ramp] 0]
        list [startup_test::notes $out] $due [expr {[lindex $t90 0] < 20}] [expr {[lindex $t90 1] > 20}]
    } -result {{} 1 1 1}
}

foreach {order crossings} {rising {2 6 12 17} falling {17 12 6 2}} {
    test startup-order-$order "unequal crossings $crossings: each output its own t90, in port order" -body {
        set laws [lmap c $crossings i $startup_test::healthy {
            startup_test::rise 10u $i [expr {$c - 9}] [expr {$c + 1}]
        }]
        set out [startup_test::run order_$order 10u [list out $laws]]
        list [startup_test::notes $out] [startup_test::check $out $crossings [startup_test::step 10u] 0]
    } -result {{} 1}
}

test startup-never {an output that settles at half its reference prints 1200 and an off line} -body {
    set out [startup_test::run never 10u [list out [list \
        10e-6 [startup_test::wave 10u 11e-6 {0 0 10 5.5e-6}] 12e-6 13e-6]]]
    list [startup_test::notes $out] [startup_test::check $out {0 1200 0 0} [startup_test::step 10u] 0]
} -result [list [list [startup_test::off 2]] 1]

test startup-within-ramp {an output at its reference 4 us before the ramp ends prints 0, not a negative time} -body {
    set out [startup_test::run within_ramp 10u [list out [list \
        10e-6 11e-6 [startup_test::rise 10u 12e-6 -8 -4] 13e-6]]]
    list [startup_test::notes $out] [startup_test::check $out {0 0 0 0} [startup_test::step 10u] 0]
} -result {{} 1}

# The output reaches 90 % 4.5 us after the ramp, falls from its reference at 30 us to 80 % at 31 us, holds to
# 32 us and is back at its reference at 33 us, so its last sample under 90 % lies just before 32.5 us.
foreach ramp {10u 1m} {
    test startup-dip-$ramp "a dip under 90 % after the $ramp ramp: t90 is the dip's last sample" -body {
        set out [startup_test::run dip_$ramp $ramp [list out [list \
            10e-6 11e-6 [startup_test::wave $ramp 12e-6 {0 0 5 12e-6 30 12e-6 31 9.6e-6 32 9.6e-6 33 12e-6}] 13e-6]]]
        list [startup_test::notes $out] [startup_test::check $out {0 0 32.5 0} [startup_test::step $ramp] 0]
    } -result {{} 1}
}

# A 20 uA reference, 0 until 3 us after the ramp, straight up to 16 uA at 8 us, held to 10 us and straight up to
# 20 uA at 12 us: 90 %, 18 uA, lies halfway up the last rise, at 11 us. VSSU carries 40 nA in the reference, 0 from
# 1 ps, a rise to 90 nA 100 us after the ramp and a fall to 60 nA at 150 us that holds to the end at 200 us:
# the larger of 60 nA at the end and 40 nA in the reference is 60 nA. The peak of 90 nA is neither.
test startup-hand {t90 and isu against a hand reading of their waveforms} -body {
    set out [startup_test::run hand 10u [list \
        out [list [startup_test::wave 10u 20e-6 {3 0 8 16e-6 10 16e-6 12 20e-6}] 11e-6 12e-6 13e-6] \
        vssu [startup_test::wave 10u 40e-9 {0 0 100 90e-9 150 60e-9}]]]
    list [startup_test::notes $out] [startup_test::check $out {11 0 0 0} [startup_test::step 10u] 60]
} -result {{} 1}

# the end against the reference

test startup-end-tolerance {last samples at 109 % and 91 % are measured, 111 % and 89 % print 1200} -body {
    set laws [lmap i $startup_test::healthy k {1.09 1.11 0.91 0.89} {
        startup_test::wave 10u $i [list 0 0 10 [expr {$k * $i}]]
    }]
    set out [startup_test::run end_tolerance 10u [list out $laws]]
    set crossings [list [expr {10 * 0.9 / 1.09}] 1200 [expr {10 * 0.9 / 0.91}] 1200]
    list [startup_test::notes $out] [startup_test::check $out $crossings [startup_test::step 10u] 0]
} -result [list [list [startup_test::off 2] [startup_test::off 4]] 1]

test startup-false-high {a last sample at ten times the reference prints 1200 and an off line} -body {
    set out [startup_test::run false_high 10u [list out [list \
        [startup_test::wave 10u 10e-6 {0 0 10 100e-6}] 11e-6 12e-6 13e-6]]]
    list [startup_test::notes $out] [startup_test::check $out {1200 0 0 0} [startup_test::step 10u] 0]
} -result [list [list [startup_test::off 1]] 1]

test startup-sign {an output that ends sourcing its reference's magnitude prints 1200 and an off line} -body {
    set out [startup_test::run sign 10u [list out [list \
        10e-6 11e-6 12e-6 [startup_test::wave 10u 13e-6 {0 0 10 -13e-6}]]]]
    list [startup_test::notes $out] [startup_test::check $out {0 0 0 1200} [startup_test::step 10u] 0]
} -result [list [list [startup_test::off 4]] 1]

# the dead-output guard

test startup-dead-reference {0.99 uA in the reference, 1.05 uA at the end: 1200 and a dead line; 1.01 uA: 0} -body {
    set out [startup_test::run dead_reference 10u [list out [list \
        [startup_test::wave 10u 0.99e-6 {0 0.99e-6 100 0.99e-6 150 1.05e-6}] 1.01e-6 12e-6 13e-6]]]
    list [startup_test::notes $out] [startup_test::check $out {1200 0 0 0} [startup_test::step 10u] 0]
} -result [list [list {startup_dead {IOUT1 carries under the guard current in the reference operating point}}] 1]

test startup-dead-end {1.05 uA that ends at 0.99 uA prints 1200 and a dead line, at 1.01 uA it prints 0} -body {
    set out [startup_test::run dead_end 10u [list out [list 10e-6 11e-6 \
        [startup_test::wave 10u 1.05e-6 {0 1.05e-6 100 1.05e-6 150 0.99e-6}] \
        [startup_test::wave 10u 1.05e-6 {0 1.05e-6 100 1.05e-6 150 1.01e-6}]]]]
    list [startup_test::notes $out] [startup_test::check $out {0 0 1200 0} [startup_test::step 10u] 0]
} -result [list [list {startup_dead {IOUT3 carries under the guard current at the end of the run}}] 1]

# the false-solution window at the run's end, 10 mV inside and 10 mV past each bound; NRS may not fall below VSS

foreach {net vnet} $startup_test::nets {
    set bounds {low_inside -0.29 low_past -0.31 high_inside 3.59 high_past 3.61}
    if {$net eq "nrs"} {
        set bounds {low_inside 0.01 low_past -0.01 high_inside 3.59 high_past 3.61}
    }
    foreach {bound end} $bounds {
        set past [string match *_past $bound]
        test startup-end-$net-$bound "$net at $end V at the run's end" -body {
            set out [startup_test::run end_${net}_$bound 10u \
                [list force [list $net [startup_test::wave 10u $vnet [list 100 $vnet 150 $end]]]]]
            list [startup_test::note_names $out] \
                [startup_test::check $out [lrepeat 4 [expr {$past ? 1200 : 0}]] [startup_test::step 10u] 0]
        } -result [list [expr {$past ? "startup_false" : ""}] 1]
    }
}

test startup-false-reference {VBP at -0.5 V in the reference, which source stepping keeps: 1200 each} -body {
    set out [startup_test::run false_reference 10u [list force [list vbp [startup_test::wave 10u -0.5 {0 1.9}]]]]
    list [startup_test::note_names $out] [startup_test::check $out {1200 1200 1200 1200} [startup_test::step 10u] 0]
} -result {{false_solution false_solution_stays} 1}

# isu

foreach {name reference end} {
    end_larger 30 70
    reference_larger 70 30
    negative_end_larger -30 -70
    negative_reference_larger -70 -30
    negative_end 30 -70
    negative_reference -70 30
} {
    test startup-isu-[string map {_ -} $name] "VSSU at $reference nA in the reference, $end nA at the end: 70 nA" -body {
        set out [startup_test::run isu_$name 10u [list vssu \
            [startup_test::wave 10u ${reference}e-9 [list 100 ${reference}e-9 150 ${end}e-9]]]]
        list [startup_test::notes $out] [startup_test::check $out {0 0 0 0} [startup_test::step 10u] 70]
    } -result {{} 1}
}

# runs that print no figure

# Node X has no solution once the added current passes 0.25 A, 50.25 us after the ramp's start, since 1 ohm in
# parallel with a current of V^2 + c admits none for c over 0.25 A. ngspice stops the transient there with a time
# step too small.
test startup-stopped {a run that ngspice stops at 50 us prints a stopped line, exits 1 and prints no figure} -body {
    lassign [startup_test::simulate stopped 10u [list extra [list "Rx x VSS 1" \
        "Bx x VSS I = V(x) * V(x) + [startup_test::wave 10u 0 {40 0 41 1}]"]]] rc dir
    set text [startup_test::slurp [file join $dir stdout.log]]
    list $rc [regexp -line {^startup_stopped: } $text] [regexp -line {^(t90_us|isu_na) = } $text]
} -result {1 1 0}

test startup-guard-missing {without benches/guard.spice the run stops with a guard_missing line} -body {
    lassign [startup_test::simulate guard_missing 10u {guard 0}] rc dir
    list $rc [regexp -line {^guard_missing: } [startup_test::slurp [file join $dir stdout.log]]]
} -result {1 1}

# the false-solution guard of DECK, each line trimmed
proc startup_test::guard_block {deck} {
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

test startup-guard-block {the deck's false-solution guard is dc.sp's, word for word} -body {
    set block [startup_test::guard_block startup]
    list [llength $block] [expr {$block eq [startup_test::guard_block dc]}]
} -result {24 1}

# the reading of written logs

# the parsed figures of a run whose stdout holds LINES and whose stderr is empty
proc startup_test::written {name lines} {
    variable runs
    variable quiet
    variable notes
    set dir [file join $runs $name]
    file delete -force $dir
    file mkdir $dir
    spit [file join $dir stdout.log] [join $lines \n]\n
    spit [file join $dir stderr.log] ""
    figures [dm::figures::run_output $dir 0 $quiet $notes]
}

set startup_test::log {
    "Circuit: startup: each bmref output's settling after a supply ramp from 0 v"
    "selftest_na = 1000"
    "t90_us = 3.5"
    "t90_us = 0"
    "t90_us = 1200"
    "startup_off: IOUT3 ends the run more than 10 % from its reference"
    "t90_us = 12.25"
    "isu_na = 0.81"
}

test startup-log-whole {a written log is read as printed} -body {
    startup_test::written log_whole $startup_test::log
} -result {selftest_na 1000 t90_us {3.5 0 1200 12.25} isu_na 0.81}

test startup-log-missing {a log without its fourth t90 line fails} -body {
    startup_test::written log_missing [lreplace $startup_test::log 6 6]
} -returnCodes error -result {figures selftest_na t90_us t90_us t90_us isu_na; selftest_na, four t90_us and isu_na due}

test startup-log-garbled {a log whose t90 line is garbled fails} -body {
    startup_test::written log_garbled [lreplace $startup_test::log 3 3 "t90_us = 0.3.5"]
} -returnCodes error -match glob -result {*line 4 not parsed: t90_us = 0.3.5}

# planted bugs

# a copy of the deck and what its tests need in DIR, with tests/faults/PATCH applied
proc startup_test::faulted_copy {dir patch} {
    variable root
    file delete -force $dir
    set files {benches/startup.sp benches/guard.spice benches/dc.sp sizing/figures.tcl tests/all.tcl}
    foreach f [linsert $files end tests/startup_bench.test] {
        file mkdir [file join $dir [file dirname $f]]
        file copy [file join $root $f] [file join $dir $f]
    }
    exec patch -s -p1 -d $dir -i [file join $root tests faults $patch]
}

# this file's tests MATCH on a copy with tests/faults/PATCH applied: its closing line and the names of its failed tests
proc startup_test::faulted {patch match} {
    variable runs
    set dir [file join $runs faults [file rootname $patch]]
    faulted_copy $dir $patch
    set log [file join $runs faults [file rootname $patch].out]
    set failed [catch {exec tclsh [file join $dir tests all.tcl] -testdir [file join $dir tests] \
        -file startup_bench.test -match $match > $log 2>@1} msg opts]
    if {$failed && [lindex [dict get $opts -errorcode] 0] ne "CHILDSTATUS"} {error "the tests did not run: $msg"}
    set text [slurp $log]
    set names [lmap {all name} [regexp -all -inline -line {^==== (\S+) FAILED$} $text] {set name}]
    return [list [lindex [regexp -all -inline -line {^[0-9]+ passed, [0-9]+ failed} $text] end] $names]
}

test startup-selftest-scale {the VSSU reading in the wrong unit stops the run at the self-test} -body {
    set dir [file join $startup_test::runs faults selftest_copy]
    startup_test::faulted_copy $dir startup_selftest_scale.patch
    lassign [startup_test::simulate selftest_scale 10u [list deck [file join $dir benches startup.sp]]] rc run
    set text [startup_test::slurp [file join $run stdout.log]]
    list $rc [regexp -line {^startup_selftest: } $text] [regexp -line {^(t90_us|isu_na) = } $text]
} -result {1 1 0}

test startup-fault-selftest-scale {the VSSU reading in the wrong unit fails the healthy and the hand runs} -body {
    startup_test::faulted startup_selftest_scale.patch {startup-healthy-10u startup-healthy-1m startup-hand}
} -result {{0 passed, 3 failed} {startup-healthy-10u startup-healthy-1m startup-hand}}

test startup-fault-isu-signed {isu as the larger signed value fails every case with a negative reading} -body {
    startup_test::faulted startup_isu_signed.patch startup-isu-*
} -result [list {2 passed, 4 failed} [list startup-isu-negative-end-larger startup-isu-negative-reference-larger \
    startup-isu-negative-end startup-isu-negative-reference]]

test startup-fault-t90-first {t90 from the first sample above 90 % fails the dips, the limits and the hand} -body {
    startup_test::faulted startup_t90_first.patch {startup-dip-* startup-limit-* startup-hand}
} -result {{0 passed, 5 failed} {startup-limit-10u startup-limit-1m startup-dip-10u startup-dip-1m startup-hand}}

# A stub with two states: VBN holds itself at 2 V once above 0.5 V, and at 0 V below it, and the outputs carry
# 10 uA only in the high state. The reference operating point finds the high state from the nodeset, and the ramp
# from 0 V must stay in the low one: ngspice would start the transient from the nodesets unless the deck sets the
# labelled nets to 0 V itself.
test startup-zero-start {a block that holds its zero state after the ramp from 0 V prints 1200 us} -body {
    set high {(1 + tanh((V(vbn) - 0.5) * 20)) / 2}
    set out [startup_test::run zero_start 10u [list free vbn \
        out [lrepeat 4 "10e-6 * (0.001 + $high)"] \
        extra [list "Rlatch vbn VSS 2Meg" "Clatch vbn VSS 10p" "Blatch VSS vbn I = 1e-6 * $high"]]]
    list [lsort -unique [lmap n [dict get $out notes] {lindex $n 0}]] \
        [lmap p [dict get $out figures] {expr {[lindex $p 0] eq "t90_us" ? [lindex $p 1] : [continue]}}]
} -result {{startup_dead startup_off} {1200 1200 1200 1200}}

cleanupTests
