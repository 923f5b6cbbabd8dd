package require tcltest 2.5
namespace import -force ::tcltest::*

namespace eval bench_test {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable runs [file join $root build run tests diffpair-bench]
    variable quiet {
        {^$}
        {^Circuit: diffpair_(char|mc): }
        {^No\. of Data Rows : 1$}
        {^Note: Compatibility modes selected: hs a$}
        {^Note: Simulation executed from \.control section *$}
        {^Using SPARSE 1\.3 as Direct Linear Solver$}
        {^Doing analysis at TEMP = 27\.000000 and TNOM = 27\.000000$}
    }
    variable notes {diffpair_dead vos_unresolved}
}
source [file join $bench_test::root sizing figures.tcl]

proc bench_test::slurp {path} {
    set f [open $path r]
    set text [read $f]
    close $f
    return $text
}

proc bench_test::spit {path text} {
    set f [open $path w]
    puts -nonewline $f $text
    close $f
}

# A stub of the cell: the sides carry I0 (1 + A tanh((V(INP) - V(INN) - VOS) / VS)) + B and I0 (1 - A tanh(...)) - B,
# so they add up to 2 I0 and, with B = 0, their difference crosses zero at an input of VOS; S rests on a resistor
# to the body.
proc bench_test::stub {cell i0 vos vs {a 1} {b 0}} {
    set x "(V(INP,INN) - $vos) / $vs"
    return [join [list \
        ".subckt $cell INP INN DP DN S B" \
        "Rs S B 1Meg" \
        "Bp DP S I = $i0 * (1 + $a * tanh($x)) + $b" \
        "Bn DN S I = $i0 * (1 - $a * tanh($x)) - $b" \
        ".ends" ""] \n]
}

# the deck DECK on a stub cell; returns the parsed output
proc bench_test::run {deck name args} {
    variable root
    variable runs
    variable quiet
    variable notes
    set text [slurp [file join $root benches $deck]]
    if {![regexp -line {^Xdut inp inn dp dn s 0 (\S+)$} $text -> cell]} {error "$deck: no Xdut line"}
    set dir [file join $runs [file rootname $deck]_$name]
    file delete -force $dir
    file mkdir $dir
    spit [file join $dir .spiceinit] "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
    spit [file join $dir stub.sp] [stub $cell {*}$args]
    spit [file join $dir deck.sp] [join [linsert [split $text \n] 1 ".include stub.sp"] \n]
    set here [pwd]
    cd $dir
    set rc 0
    if {[catch {exec ngspice -b deck.sp > stdout.log 2> stderr.log} msg opts]} {
        set code [dict get $opts -errorcode]
        set rc [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : 1}]
    }
    cd $here
    dm::figures::run_output $dir $rc $quiet $notes
}

# figure names, and the note names
proc bench_test::names {out} {
    list [lmap p [dict get $out figures] {lindex $p 0}] [lmap n [dict get $out notes] {lindex $n 0}]
}

# 1, or the first figure of WANT that GOT misses by more than TOL absolute
proc bench_test::near {out want tol} {
    set got [dict create]
    foreach p [dict get $out figures] { dict lappend got {*}$p }
    dict for {key values} $want {
        if {![dict exists $got $key]} {return "no $key"}
        foreach g [dict get $got $key] v $values {
            if {$g eq "" || $v eq "" || abs($g - $v) > $tol} {return "$key = [dict get $got $key], $values due"}
        }
    }
    return 1
}

# gm: 2 I0 (tanh((0.01 - VOS) / VS) - tanh((-0.01 - VOS) / VS)) / 0.02

test diffpair-char-gm {a stub of known gm: 49.9584 uS at an offset of 0} -body {
    set out [bench_test::run diffpair_char.sp gm 5e-6 0 0.2]
    list [bench_test::names $out] [bench_test::near $out {id_ua {5 5} gm_us 49.95837} 1e-4]
} -result {{{id_ua id_ua vs_v gm_us} {}} 1}

test diffpair-char-gm-offset {both sides at their own current, and gm about the offset} -body {
    set out [bench_test::run diffpair_char.sp gm_offset 5e-6 0.01 0.2]
    bench_test::near $out {id_ua {4.75021 5.24979} gm_us 49.83401} 1e-4
} -result 1

test diffpair-char-dead {0.99 uA a side: the dead line and no gm_us} -body {
    bench_test::names [bench_test::run diffpair_char.sp dead 0.99e-6 0 0.2]
} -result {{id_ua id_ua vs_v} diffpair_dead}

test diffpair-char-alive {1.01 uA a side: measured} -body {
    bench_test::names [bench_test::run diffpair_char.sp alive 1.01e-6 0 0.2]
} -result {{id_ua id_ua vs_v gm_us} {}}

test diffpair-mc-offset {an offset of 3 mV, inside the search's first two points} -body {
    set out [bench_test::run diffpair_mc.sp vos3 5e-6 0.003 0.2]
    list [bench_test::names $out] [bench_test::near $out {vos_mv 3} 1e-6]
} -result {{vos_mv {}} 1}

test diffpair-mc-offset-outside {an offset of -7 mV, outside the first two points} -body {
    bench_test::near [bench_test::run diffpair_mc.sp vos7 5e-6 -0.007 0.2] {vos_mv -7} 1e-6
} -result 1

test diffpair-mc-dead {0.99 uA a side: the dead line and no vos_mv} -body {
    bench_test::names [bench_test::run diffpair_mc.sp dead 0.99e-6 0 0.2]
} -result {{} diffpair_dead}

test diffpair-mc-alive {1.01 uA a side: measured} -body {
    bench_test::names [bench_test::run diffpair_mc.sp alive 1.01e-6 0 0.2]
} -result {vos_mv {}}

test diffpair-mc-unresolved {a step about 10 uV wide at 1 mV: four secant steps leave the sides apart, so no vos_mv} -body {
    bench_test::names [bench_test::run diffpair_mc.sp steep 5e-6 0.001 1e-5 0.5]
} -result {{} vos_unresolved}

test diffpair-mc-flat {sides 2 uA apart whatever the input: no step is taken, and no vos_mv} -body {
    bench_test::names [bench_test::run diffpair_mc.sp flat 5e-6 0 0.2 0 1e-6]
} -result {{} vos_unresolved}

test diffpair-mc-exact {an offset of exactly 0: the search stops on it} -body {
    bench_test::near [bench_test::run diffpair_mc.sp exact 5e-6 0 0.2] {vos_mv 0} 1e-9
} -result 1

cleanupTests
