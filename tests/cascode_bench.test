package require tcltest 2.5
namespace import -force ::tcltest::*

namespace eval cascode_test {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable runs [file join $root build run tests cascode-bench]
    variable quiet {
        {^$}
        {^option SCALE: Scale is set to 1e-06 for instance and model parameters$}
        {^ ?Reference value : +[-+0-9.e]+$}
        {^Circuit: cascode_(char|char_vb5|hand): }
        {^No\. of Data Rows : [0-9]+$}
        {^Note: Compatibility modes selected: hs a$}
        {^Note: Simulation executed from \.control section *$}
        {^Using SPARSE 1\.3 as Direct Linear Solver$}
        {^Doing analysis at TEMP = 27\.000000 and TNOM = 27\.000000$}
    }
    variable notes {cascode_dead vmin_unresolved role_error}
    variable char_keys {iout_ua vb_v vin_v vx_v rout_mohm vmin_v}
    variable view [file join $root views spice dm_cascode_n_2x8_vb1s4_cc_r2_d2.spice]
}
source [file join $cascode_test::root sizing figures.tcl]

proc cascode_test::slurp {path} {
    set f [open $path r]
    set text [read $f]
    close $f
    return $text
}

proc cascode_test::spit {path text} {
    set f [open $path w]
    puts -nonewline $f $text
    close $f
}

# fresh run folder with .spiceinit
proc cascode_test::folder {name} {
    variable runs
    set dir [file join $runs $name]
    file delete -force $dir
    file mkdir $dir
    spit [file join $dir .spiceinit] "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
    return $dir
}

# ngspice -b in DIR; returns the exit code
proc cascode_test::ngspice {dir deck} {
    set here [pwd]
    cd $dir
    set rc 0
    set failed [catch {exec ngspice -b $deck > stdout.log 2> stderr.log} msg opts]
    cd $here
    if {$failed} {
        set code [dict get $opts -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {error "ngspice did not run: $msg"}
        set rc [lindex $code 2]
    }
    return $rc
}

# OUT1 sinks I0 (1 - SLOPE (1.5 V - Vout)) down to VSTEP and I0 (1 - DROP) below it.
# IIN and IB see resistors and X1 is tied to S.
proc cascode_test::stub {cell i0 slope vstep drop} {
    set v "V(OUT1,S)"
    return [join [list \
        ".subckt $cell IIN IB OUT1 S B" \
        "Rin IIN S 380k" \
        "Rb IB S 900k" \
        "Rx X1 S 1k" \
        "Bout OUT1 S I = $v >= $vstep ? $i0 * (1 - $slope * (1.5 - $v)) : $i0 * (1 - $drop)" \
        ".ends" ""] \n]
}

# the deck DECK on a stub cell; returns the parsed output
proc cascode_test::char_run {deck name args} {
    variable root
    variable quiet
    variable notes
    set text [slurp [file join $root benches $deck]]
    if {![regexp -line {^Xdut iin ib out1 0 0 (\S+)$} $text -> cell]} {error "$deck: no Xdut line"}
    set dir [folder [file rootname $deck]_$name]
    spit [file join $dir stub.sp] [stub $cell {*}$args]
    set lines [split $text \n]
    spit [file join $dir deck.sp] [join [linsert $lines 1 ".include stub.sp"] \n]
    dm::figures::run_output $dir [ngspice $dir deck.sp] $quiet $notes
}

# 1, or the first figure of WANT that GOT misses by more than 1e-4 relative
proc cascode_test::near {got want} {
    dict for {key value} $want {
        if {![dict exists $got $key]} {return "no $key"}
        set g [dict get $got $key]
        if {abs($g - $value) > 1e-4 * max(abs($value), 1e-9)} {return "$key = $g, $value due"}
    }
    return 1
}

test cascode-char-same-control {the two characterisation decks run the same control script} -body {
    set a [cascode_test::slurp [file join $cascode_test::root benches cascode_char.sp]]
    set b [cascode_test::slurp [file join $cascode_test::root benches cascode_char_vb5.sp]]
    expr {[string range $a [string first .control $a] end] eq [string range $b [string first .control $b] end]}
} -result 1

foreach deck {cascode_char.sp cascode_char_vb5.sp} {
    set tag [file rootname $deck]

    test $tag-vmin-misses-at-end {0.99 % down to 5 mV and 1.01 % at 0 V: vmin_v is 5 mV} -body {
        set out [cascode_test::char_run $deck misses_end 1e-5 0.0066 0.0025 0.0101]
        list [dict get $out notes] [cascode_test::near [dm::figures::single [dict get $out figures] \
            $cascode_test::char_keys] {iout_ua 10 vb_v 1.125 vin_v 0.95 vx_v 0 rout_mohm 15.1515 vmin_v 0.005}]
    } -result {{} 1}

    test $tag-vmin-holds-at-end {0.99 % at 0 V, the last step: no vmin_v, an unresolved note} -body {
        set out [cascode_test::char_run $deck holds_end 1e-5 0.0066 -1 0]
        list [lmap n [dict get $out notes] {lindex $n 0}] [lsort [lmap p [dict get $out figures] {lindex $p 0}]]
    } -result {vmin_unresolved {iout_ua rout_mohm vb_v vin_v vx_v}}

    test $tag-vmin-misses-at-first-step {1.01 % at 1.495 V: vmin_v is 1.5 V} -body {
        set out [cascode_test::char_run $deck misses_top 1e-5 0 1.4975 0.0101]
        cascode_test::near [dm::figures::single [dict get $out figures] $cascode_test::char_keys] \
            {rout_mohm 0.990099 vmin_v 1.5}
    } -result 1

    test $tag-vmin-holds-at-first-step {0.99 % at 1.495 V, 1.01 % at 1.49 V: vmin_v is 1.495 V} -body {
        set out [cascode_test::char_run $deck holds_top 1e-5 1.98 -1 0]
        cascode_test::near [dm::figures::single [dict get $out figures] $cascode_test::char_keys] {vmin_v 1.495}
    } -result 1

    test $tag-dead {4.99 uA at 1.5 V: the dead line and no rout_mohm or vmin_v} -body {
        set out [cascode_test::char_run $deck dead 4.99e-6 0.0066 0.0025 0.0101]
        list [lmap n [dict get $out notes] {lindex $n 0}] \
            [cascode_test::near [dm::figures::single [dict get $out figures] {iout_ua vb_v vin_v vx_v}] \
                {iout_ua 4.99}]
    } -result {cascode_dead 1}

    test $tag-alive {5.01 uA at 1.5 V: measured} -body {
        set out [cascode_test::char_run $deck alive 5.01e-6 0.0066 0.0025 0.0101]
        list [dict get $out notes] [cascode_test::near [dm::figures::single [dict get $out figures] \
            $cascode_test::char_keys] {iout_ua 5.01 vmin_v 0.005}]
    } -result {{} 1}

    test $tag-garbled-line {a garbled figure line in the run's output fails} -body {
        cascode_test::char_run $deck garbled_source 1e-5 0.0066 0.0025 0.0101
        set src [file join $cascode_test::runs ${tag}_garbled_source]
        set dir [cascode_test::folder ${tag}_garbled]
        set text [cascode_test::slurp [file join $src stdout.log]]
        cascode_test::spit [file join $dir stdout.log] [string map {"vmin_v = 0.005" "vmin_v = 0.00.5"} $text]
        cascode_test::spit [file join $dir stderr.log] ""
        dm::figures::run_output $dir 0 $cascode_test::quiet $cascode_test::notes
    } -returnCodes error -match glob -result {stdout.log line * not parsed: vmin_v = 0.00.5}
}

# the hand deck on VIEW; returns {exit-code folder}
proc cascode_test::hand_run {name view} {
    variable root
    set dir [folder hand_$name]
    set text [slurp [file join $root benches cascode_hand.sp]]
    set n [regsub -line {^\.include \S+$} $text ".include $view" text]
    if {$n != 1} {error "cascode_hand.sp: $n .include lines"}
    spit [file join $dir deck.sp] $text
    set rc [ngspice $dir deck.sp]
    return [list $rc $dir]
}

# a copy of the committed view with MAP applied
proc cascode_test::view_edit {name map} {
    variable view
    variable runs
    set dir [file join $runs views]
    file mkdir $dir
    set path [file join $dir $name.spice]
    spit $path [string map $map [slurp $view]]
    return $path
}

test cascode-hand-runs {the hand deck runs on the committed view and prints every figure once} -body {
    lassign [cascode_test::hand_run plain $cascode_test::view] rc dir
    set out [dm::figures::run_output $dir $rc $cascode_test::quiet]
    set keys {iout_sch_ua vb_v vin_v vx_v vx0_v}
    foreach role {bot casc refbot refcasc vbs vbd} {
        foreach f {id_ua vgs_v vds_v vsb_v vth_v vov_v vdsat_v gm_us gmbs_us gds_ns ro_mohm} {lappend keys ${role}_$f}
    }
    lappend keys rout_hand_mohm rout_full_mohm vmin_hand_v vmin_hand_vov_v rout_sch_mohm
    set fig [dm::figures::single [dict get $out figures] $keys]
    list [dict get $out notes] [expr {abs([dict get $fig bot_vds_v] - [dict get $fig vx_v]) < 1e-4}] \
        [expr {abs([dict get $fig refbot_vds_v] - [dict get $fig vx0_v]) < 1e-4}] \
        [expr {abs([dict get $fig casc_vds_v] - 1.5 + [dict get $fig vx_v]) < 1e-4}]
} -result {{} 1 1 1}

test cascode-hand-unit-missing {a view without the unit named for the output bottom device fails loudly} -body {
    set view [cascode_test::view_edit no_xu0 {"\nXU0 " "\n* XU0 "}]
    lassign [cascode_test::hand_run no_xu0 $view] rc dir
    list $rc [regexp -line -inline {^role_error: .*$} [cascode_test::slurp [file join $dir stdout.log]]]
} -result {1 {{role_error: bot: unit xu0 is missing or not at drain xdut.x1, gate iin, source s}}}

test cascode-hand-renumbered {a view whose output and reference bottom units swap numbers fails loudly} -body {
    set view [cascode_test::view_edit swap_xu0_xu5 {"\nXU0 " "\nXU5 " "\nXU5 " "\nXU0 "}]
    lassign [cascode_test::hand_run swap $view] rc dir
    list $rc [regexp -line -inline {^role_error: .*$} [cascode_test::slurp [file join $dir stdout.log]]]
} -result {1 {{role_error: bot: unit xu0 is missing or not at drain xdut.x1, gate iin, source s}}}

cleanupTests
