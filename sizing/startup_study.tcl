package require Tcl 8.6

source [file join [file dirname [file normalize [info script]]] figures.tcl]
source [file join [file dirname [file normalize [info script]]] unit_study.tcl]
source [file join [file dirname [file normalize [info script]]] bmref_hand.tcl]

namespace eval dm::startup_study {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable out [file join $root build run startup-study]
    variable jobs 6
    variable candidates {window well_vdd vbp_well_vdd pullup latch}
    # the block's own start-up lines, which a candidate takes the place of
    variable block_lines {
        {XSUA VBP VCN VSSU dm_ring_p_plain_pfet_netS}
        {XSUB VCP VB VSSU dm_ring_p_plain_pfet_netS}
    }
    variable cold_high {tt_cold_rhigh ss_cold_rhigh ff_cold_rhigh sf_cold_rhigh fs_cold_rhigh}
    # dip level (V), time held at it, and the two return times
    variable dips {{0 1m} {0.5 1m} {0.8 5m}}
    variable returns {10u 1m}
    # each memory node of a candidate and the rails its leak resistor goes to
    variable leaks {pullup {X {VSSU VDD}} window {}}
    variable leak_ohm 1G
    variable seeds 20
    variable mc_corners {ss_cold_rhigh fs_cold_rhigh}
    variable figures {t90_us isu_na selftest_na}
    variable notes {
        startup_dead startup_off startup_false startup_stopped startup_selftest false_solution false_solution_stays
        return_false
    }
    variable return_figures {forced_ua returned_ua isu_na}
    variable quiet {
        {^$}
        {^Note: Compatibility modes selected: hs a$}
        {^Circuit: (startup|startup_return): }
        {^option SCALE: Scale is set to 1e-06 for instance and model parameters$}
        {^Doing analysis at TEMP = -?[0-9]+\.0+ and TNOM = 27\.0+$}
        {^Using SPARSE 1\.3 as Direct Linear Solver$}
        {^( ?Reference value : +[-+0-9.e]+)+$}
        {^No\. of Data Rows : [0-9]+$}
        {^Note: vdd: dc value used for op instead of transient time=0 value\.$}
        {^Operating point simulation skipped by 'uic',$}
        {^  now using transient initial conditions\.$}
        {^Note: Simulation executed from \.control section *$}
    }
    # the solver's notes on stderr where it solves a point again from the start
    variable stderr_quiet [concat $dm::figures::solver_notes {
        {^Note: vdd: dc value used for op instead of transient time=0 value\.$}
        {^Warning: Dynamic gmin stepping failed$}
        {^Note: Starting true gmin stepping$}
        {^Warning: True gmin stepping failed$}
        {^Warning: spfactor\.c, [0-9]+, Pivot for step = [0-9]+ not found$}
        {^Warning: singular matrix:  check nodes? \S+( and \S+)?$}
        {^Note: True gmin stepping completed$}
        {^Warning: source stepping failed$}
        {^Note: Transient op started$}
        {^Note: Transient op finished successfully$}
    }]
}

interp alias {} dm::startup_study::die {} dm::figures::fail

interp alias {} dm::startup_study::slurp {} dm::figures::slurp

# the corners of the locked limits: {name {process vdd temp res cap}}
proc dm::startup_study::corners {path} {
    set corners [dict create]
    set table ""
    set name ""
    set n 0
    foreach line [split [slurp $path "limits file"] \n] {
        incr n
        if {[regexp {^\s*\[\[(\w+)\]\]\s*$} $line -> table]} {
            set name ""
            continue
        }
        if {$table ne "corner"} continue
        if {![regexp {^\s*(\w+)\s*=\s*"?([^"]*?)"?\s*$} $line -> key value]} continue
        if {$key eq "name"} {
            set name $value
            dict set corners $name [dict create res nom cap nom]
        } elseif {$name eq ""} {
            die "$path:$n: corner key $key before the corner's name"
        } else {
            dict set corners $name $key $value
        }
    }
    if {[dict size $corners] == 0} {die "$path: no corner"}
    dict for {name spec} $corners {
        foreach key {process vdd temp} {
            if {![dict exists $spec $key]} {die "$path: corner $name has no $key"}
        }
    }
    return $corners
}

# the kit's files of a corner, as the sign-off decks include them; MC_MM_SWITCH 1 for a mismatch sample
proc dm::startup_study::header {corners corner kit {seed 0}} {
    if {![dict exists $corners $corner]} {die "no corner $corner"}
    set spec [dict get $corners $corner]
    dict with spec {}
    set rescap [expr {$res eq "nom" ? "res_typical__cap_typical" : "res_${res}__cap_${cap}"}]
    set lines [list ".param MC_MM_SWITCH=[expr {$seed > 0}] MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1\
        mismatch_factor=1"]
    lappend lines {*}[dm::figures::kit_includes $kit $corner $process $res $cap $rescap]
    if {$seed > 0} {lappend lines ".option seed=$seed"}
    lappend lines ".temp $temp" ".param vdd=$vdd"
    return $lines
}

# the block with its start-up lines replaced by the candidate's, and EXTRA lines before its end
proc dm::startup_study::block_text {block candidate {extra {}}} {
    variable block_lines
    set lines [split [slurp $block "block schematic"] \n]
    foreach own $block_lines {
        set at [lsearch -exact $lines $own]
        if {$at < 0} {die "$block: no line '$own'"}
        set lines [lreplace $lines $at $at]
    }
    set end [lsearch -exact $lines ".ends bmref"]
    if {$end < 0} {die "$block: no line '.ends bmref'"}
    set own {}
    if {$candidate ne "none"} {
        foreach line [split [slurp $candidate "start-up candidate"] \n] {
            if {$line ne "" && [string index $line 0] ne "*"} {lappend own $line}
        }
        if {![llength $own]} {die "$candidate: no device line"}
    }
    return [join [linsert $lines $end {*}$own {*}$extra] \n]
}

# the block of BLOCK_TEXT with its loop broken at M1: the PMOS mirror's output for M1 becomes the port VBNR
proc dm::startup_study::broken {text} {
    set head ".subckt bmref VDD VSS IOUT1 IOUT2 IOUT3 IOUT4 VSSU"
    set mirror "XPCAS VBP VCP VBN VCN VIN VB VDD VDD "
    set lines [split $text \n]
    set at [lsearch -exact $lines $head]
    if {$at < 0} {die "block: no line '$head'"}
    lset lines $at "$head VBNR"
    set at [lsearch -glob $lines "$mirror*"]
    if {$at < 0} {die "block: no line '$mirror...'"}
    lset lines $at [string map [list $mirror "XPCAS VBP VCP VBNR VCN VIN VB VDD VDD "] [lindex $lines $at]]
    return [join $lines \n]
}

# the units a candidate draws: its device lines, a ring-wrapped unit counted as one
proc dm::startup_study::units {candidate} {
    set n 0
    foreach line [split [slurp $candidate "start-up candidate"] \n] {
        if {[regexp {^X\S+\s} $line]} {incr n}
    }
    return $n
}

# benches/startup.sp with its supply line replaced by SUPPLY where given, for the run's own waveform
proc dm::startup_study::deck_text {deck supply header cells} {
    set lines [split [slurp $deck "start-up deck"] \n]
    if {$supply ne ""} {
        set at [lsearch -regexp $lines {^Vdd vdd 0 }]
        if {$at < 0} {die "$deck: no supply line 'Vdd vdd 0 ...'"}
        set lines [lreplace $lines $at $at $supply]
    }
    foreach line $lines {
        if {[regexp -nocase {^\s*\.(lib|temp|inc|include)\M} $line]} {
            die "$deck: a line of its own sets models, temperature or cells: $line"
        }
    }
    set guard [file join [file dirname $deck] guard.spice]
    if {![file isfile $guard] || ![file readable $guard]} {die "$guard: not readable (dead-output guard)"}
    set includes [lmap path [concat $cells [list $guard]] {string cat ".include " $path}]
    return [join [linsert $lines 1 {*}$header {*}$includes] \n]
}

# seconds of a SPICE time such as 10u or 1m
proc dm::startup_study::seconds {text} {
    if {![regexp {^([0-9]+\.?[0-9]*|\.[0-9]+)(m|u|n)?$} $text -> value unit]} {die "time '$text' is not a number with m, u or n"}
    return [expr {$value * [dict get {m 1e-3 u 1e-6 n 1e-9 {} 1.0} $unit]}]
}

# a dip: up over 10 us, held 200 us, down over 10 us to LEVEL, held HOLD, back over RETURN; {supply line, end}
proc dm::startup_study::dip_supply {level hold return} {
    set t1 10e-6
    set t2 [expr {$t1 + 200e-6}]
    set t3 [expr {$t2 + 10e-6}]
    set t4 [expr {$t3 + [seconds $hold]}]
    set t5 [expr {$t4 + [seconds $return]}]
    set line [format "Vdd vdd 0 dc {vdd} pwl(0 0 %g {vdd} %g {vdd} %g %g %g %g %g {vdd})" $t1 $t2 $t3 $level $t4 \
        $level $t5]
    return [list $line $t5]
}

# one run: a job for dm::unit_study::run_all
proc dm::startup_study::job {name text} {
    variable out
    set dm::unit_study::out $out
    return [list $name [dm::unit_study::prepare $name $name.sp $text] $name.sp]
}

# the folder and exit code of run NAME
proc dm::startup_study::run_of {name} {
    set runs $dm::unit_study::runs
    if {![dict exists $runs $name]} {die "$name: no such run"}
    return [list [dict get $runs $name dir] [dict get $runs $name rc]]
}

# t90 of the four outputs, isu and the notes of run NAME; a run that stops on a note or fails is returned as such
proc dm::startup_study::result {name} {
    variable quiet
    variable notes
    variable stderr_quiet
    variable figures
    lassign [run_of $name] dir rc
    set log [file join $dir stdout.log]
    set found {}
    if {[file readable $log]} {
        foreach line [split [slurp $log "$name output"] \n] {
            if {[regexp {^([a-z_]+): } $line -> key] && $key in $notes} {lappend found $key}
        }
    }
    if {$rc != 0} {return [dict create status failed rc $rc notes [lsort -unique $found]]}
    if {[catch {dm::figures::run_output $dir $rc $quiet $notes $stderr_quiet} res]} {
        return [dict create status unread reason $res notes [lsort -unique $found]]
    }
    set values [dict create t90_us {} isu_na {}]
    foreach pair [dict get $res figures] {
        lassign $pair key value
        if {$key ni $figures} {die "$name: figure $key is none of $figures"}
        dict lappend values $key $value
    }
    if {[llength [dict get $values t90_us]] != 4 || [llength [dict get $values isu_na]] != 1} {
        die "$name: [llength [dict get $values t90_us]] t90 and [llength [dict get $values isu_na]] isu figures, 4 and 1 due"
    }
    return [dict create status done t90 [dict get $values t90_us] isu [dict get $values isu_na] \
        notes [lsort -unique [lmap n [dict get $res notes] {lindex $n 0}]]]
}

# the records {forced_ua returned_ua isu_na} of return run NAME, in order, and its notes
proc dm::startup_study::return_result {name} {
    variable quiet
    variable notes
    variable stderr_quiet
    lassign [run_of $name] dir rc
    if {[catch {dm::figures::run_output $dir $rc $quiet $notes $stderr_quiet} res]} {
        return [dict create status unread reason $res]
    }
    if {[catch {dm::figures::records [dict get $res figures] forced_ua {forced_ua returned_ua isu_na}} recs]} {
        return [dict create status unread reason $recs]
    }
    set recs [lindex $recs 0]
    set last 0
    foreach r $recs {
        if {[dict get $r forced_ua] <= $last} {die "$name: forced current [dict get $r forced_ua] uA after $last uA"}
        set last [dict get $r forced_ua]
    }
    return [dict create status done records $recs notes [lsort -unique [lmap n [dict get $res notes] {lindex $n 0}]]]
}

# The DC states of a return curve: each forced current at which the returned current crosses it, interpolated on
# log scales, with stable where the return falls below the forced current as it grows. {{current stable} ...}
proc dm::startup_study::states {records} {
    if {[llength $records] < 2} {die "return curve: [llength $records] points, at least 2 due"}
    set out {}
    set previous ""
    foreach r $records {
        set f [dict get $r forced_ua]
        set g [expr {log([dict get $r returned_ua] / $f)}]
        if {$previous ne ""} {
            lassign $previous f0 g0
            if {($g0 > 0 && $g <= 0) || ($g0 < 0 && $g >= 0)} {
                set x [expr {exp(log($f0) + $g0 / ($g0 - $g) * (log($f) - log($f0)))}]
                lappend out [list $x [expr {$g0 > 0}]]
            }
        }
        set previous [list $f $g]
    }
    return $out
}

# The release: the least forced current from which, up to the state STATE (uA), the start-up's current stays
# within 1 % of the forced current above its value at the last point under the state. "" where no point qualifies.
proc dm::startup_study::release {records state} {
    set below [lmap r $records {expr {[dict get $r forced_ua] < $state ? $r : [continue]}}]
    if {![llength $below]} {die "release: no point under the state at $state uA"}
    set base [dict get [lindex $below end] isu_na]
    set release ""
    foreach r [lreverse $below] {
        if {[dict get $r isu_na] - $base > 10.0 * [dict get $r forced_ua]} break
        set release [dict get $r forced_ua]
    }
    return $release
}

# the four psrr figures of psrr run NAME and its notes
proc dm::startup_study::psrr_result {name} {
    variable quiet
    variable stderr_quiet
    lassign [run_of $name] dir rc
    set notes {psrr_dead psrr_unresolved psrr_false false_solution false_solution_stays}
    if {[catch {dm::figures::run_output $dir $rc [concat $quiet {{^Circuit: psrr: }}] $notes \
        $stderr_quiet} res]} {die "$name: $res"}
    set values [lmap p [dict get $res figures] {expr {[lindex $p 0] eq "psrr_10k_db" ? [lindex $p 1] : [die "$name: figure [lindex $p 0]"]}}]
    if {[llength $values] != 4} {die "$name: [llength $values] psrr figures, 4 due"}
    return [dict create psrr $values notes [lsort -unique [lmap n [dict get $res notes] {lindex $n 0}]]]
}

# the greatest of VALUES, with its key in KEYS; {value key}
proc dm::startup_study::greatest {values keys} {
    if {![llength $values] || [llength $values] != [llength $keys]} {die "greatest: [llength $values] values, [llength $keys] keys"}
    set best [lindex $values 0]
    set at [lindex $keys 0]
    foreach v $values k $keys {
        if {$v > $best} {
            set best $v
            set at $k
        }
    }
    return [list $best $at]
}

proc dm::startup_study::options {argv} {
    variable root
    set o [dict create -kit [file join $::env(PDK_ROOT) sky130A libs.tech combined] \
        -limits [file join $root signoff bmref.limits.toml] -toml [file join $root signoff bmref.toml] \
        -deck [file join $root benches startup.sp] -block [file join $root block bmref.spice] -cases all -rerun yes]
    if {[llength $argv] % 2} {die "option [lindex $argv end] has no value"}
    foreach {opt val} $argv {
        if {![dict exists $o $opt]} {die "unknown option $opt (options: [dict keys $o])"}
        dict set o $opt [expr {$opt in {-cases -rerun} ? $val : [file normalize $val]}]
    }
    return $o
}

# 1 where the study runs CASE
proc dm::startup_study::chosen {wanted case} {
    expr {$wanted eq "all" || $case in $wanted}
}

# the runs of the study: {name {candidate case corner detail text}}
proc dm::startup_study::plan {o} {
    variable root
    variable out
    variable candidates
    variable cold_high
    variable dips
    variable returns
    variable leaks
    variable leak_ohm
    variable seeds
    variable mc_corners
    set corners [corners [dict get $o -limits]]
    set kit [dict get $o -kit]
    set deck [dict get $o -deck]
    set block [dict get $o -block]
    set cells [lsearch -all -inline -not -exact [dm::bmref_hand::cell_files [dict get $o -toml]] $block]
    set wanted [dict get $o -cases]
    file mkdir [file join $out blocks]
    set runs [dict create]

    # the block of each candidate, and of no start-up at all
    foreach candidate [concat $candidates none kick] {
        set source [file join $root sizing startup $candidate.spice]
        set path [file join $out blocks $candidate.spice]
        set f [open $path w]
        puts $f [block_text $block [expr {$candidate eq "none" ? "none" : $source}]]
        close $f
        dict set blocks $candidate $path
    }

    # both ramps of every candidate, and the window start-up from all nodes at 0 V with VDD up
    dict for {corner spec} $corners {
        foreach candidate $candidates {
            foreach tramp {10u 1m} {
                if {![chosen $wanted ramp]} continue
                set text [deck_text $deck "" [concat [header $corners $corner $kit] [list ".param tramp=$tramp"]] \
                    [concat [list [dict get $blocks $candidate]] $cells]]
                dict set runs ${candidate}_ramp${tramp}_$corner [list $candidate ramp $corner $tramp $text]
            }
        }
        if {[chosen $wanted zero]} {
            set text [deck_text $deck "Vdd vdd 0 dc {vdd}" [concat [header $corners $corner $kit] [list ".param tramp=2u"]] \
                [concat [list [dict get $blocks window]] $cells]]
            dict set runs window_zero_$corner [list window zero $corner 2u $text]
        }
    }

    # a leak of 1 GOhm from each memory node to each rail, 1 ms ramp
    dict for {candidate nodes} $leaks {
        if {![chosen $wanted leak]} continue
        dict for {node rails} $nodes {
            foreach rail $rails {
                set path [file join $out blocks ${candidate}_leak_${node}_$rail.spice]
                set f [open $path w]
                puts $f [block_text $block [file join $root sizing startup $candidate.spice] \
                    [list "RLEAK $node $rail $leak_ohm"]]
                close $f
                dict for {corner spec} $corners {
                    set text [deck_text $deck "" [concat [header $corners $corner $kit] [list ".param tramp=1m"]] \
                        [concat [list $path] $cells]]
                    dict set runs ${candidate}_leak_${node}_${rail}_$corner [list $candidate leak $corner "$node-$rail" $text]
                }
            }
        }
    }

    # Supply dips at the cold corners of high resistance, with the block's start-up, and with none but a kick that
    # brings the core up once before the dip.
    if {[chosen $wanted dip]} {
        foreach candidate {window kick} {
            foreach corner $cold_high {
                foreach dip $dips {
                    lassign $dip level hold
                    foreach return $returns {
                        lassign [dip_supply $level $hold $return] supply end
                        set text [deck_text $deck $supply [concat [header $corners $corner $kit] \
                            [list [format ".param tramp=%g" $end]]] [concat [list [dict get $blocks $candidate]] $cells]]
                        dict set runs ${candidate}_dip${level}_${hold}_${return}_$corner \
                            [list $candidate dip $corner "$level V $hold, back in $return" $text]
                    }
                }
            }
        }
    }

    # The return curve with the loop broken at M1, with no start-up, the window and the pull-up. The latch is left
    # out: it holds two DC states at every current, and the solver fails at points of its sweep.
    if {[chosen $wanted return]} {
        foreach candidate {none window pullup} {
            set path [file join $out blocks ${candidate}_broken.spice]
            set f [open $path w]
            puts $f [broken [slurp [dict get $blocks $candidate] "candidate block"]]
            close $f
            dict for {corner spec} $corners {
                set text [deck_text [file join [file dirname $deck] startup_return.sp] "" [header $corners $corner $kit] \
                    [concat [list $path] $cells]]
                dict set runs ${candidate}_return_$corner [list $candidate return $corner "" $text]
            }
        }
    }

    # psrr at 10 kHz at tt with the chosen design, with the VBP unit's n-well on VDD, and with none
    if {[chosen $wanted psrr]} {
        foreach candidate {window vbp_well_vdd none} {
            set text [deck_text [file join [file dirname $deck] psrr.sp] "" [header $corners tt $kit] \
                [concat [list [dict get $blocks $candidate]] $cells]]
            dict set runs ${candidate}_psrr_tt [list $candidate psrr tt "" $text]
        }
    }

    # mismatch samples of both ramps at two cold corners
    if {[chosen $wanted mc]} {
        foreach corner $mc_corners {
            foreach tramp {10u 1m} {
                for {set seed 1} {$seed <= $seeds} {incr seed} {
                    set text [deck_text $deck "" [concat [header $corners $corner $kit $seed] [list ".param tramp=$tramp"]] \
                        [concat [list [dict get $blocks window]] $cells]]
                    dict set runs window_mc${seed}_ramp${tramp}_$corner [list window mc $corner "$tramp seed $seed" $text]
                }
            }
        }
    }
    return $runs
}

proc dm::startup_study::main {argv} {
    variable root
    variable out
    variable jobs
    if {![info exists ::env(PDK_ROOT)]} {die "PDK_ROOT is not set"}
    set o [options $argv]
    file mkdir $out
    set runs [plan $o]
    set dm::unit_study::jobs $jobs
    if {[dict get $o -rerun] eq "yes"} {
        set joblist [lmap {name run} $runs {job $name [lindex $run 4]}]
        dm::unit_study::run_all $joblist
        dict for {name run} $dm::unit_study::runs {
            set f [open [file join [dict get $run dir] rc] w]
            puts $f [dict get $run rc]
            close $f
        }
    } else {
        # the runs of an earlier study, each with the exit code it left
        foreach name [dict keys $runs] {
            set dir [file join $out $name]
            set rc [string trim [slurp [file join $dir rc] "exit code of $name"]]
            dict set dm::unit_study::runs $name [dict create dir $dir rc $rc]
        }
    }

    set f [open [file join $out summary.txt] w]
    puts $f "command: tclsh sizing/startup_study.tcl $argv"
    if {![catch {exec git -C $root rev-parse --short HEAD} head]} {
        set dirty [expr {[catch {exec git -C $root status --porcelain --untracked-files=no} st] || $st ne ""}]
        puts $f "commit: $head[expr {$dirty ? " with uncommitted changes" : ""}]"
    }
    dict for {name run} $runs {
        lassign $run candidate case corner detail
        if {$case eq "return"} {
            set r [return_result $name]
            if {[dict get $r status] ne "done"} {
                puts $f [format "%-9s %-6s %-14s unread: %s" $candidate $case $corner [dict get $r reason]]
                continue
            }
            set found [states [dict get $r records]]
            set working [lindex [lindex $found end] 0]
            set rel [expr {$candidate eq "none" || $working eq "" ? "" : [release [dict get $r records] $working]}]
            puts $f [format "%-9s %-6s %-14s states %s release %s uA notes %s" $candidate $case $corner \
                [join [lmap s $found {format "%.4f uA %s" {*}[list [lindex $s 0] [expr {[lindex $s 1] ? "stable" : "unstable"}]]}] ", "] \
                [expr {$rel eq "" ? "none" : [format %.4f $rel]}] [join [dict get $r notes] ,]]
            continue
        }
        if {$case eq "psrr"} {
            set r [psrr_result $name]
            puts $f [format "%-9s %-6s %-14s psrr %s dB notes %s" $candidate $case $corner \
                [join [lmap v [dict get $r psrr] {format %.4f $v}] ", "] [join [dict get $r notes] ,]]
            continue
        }
        set r [result $name]
        if {[dict get $r status] eq "failed"} {
            puts $f [format "%-9s %-6s %-14s %-26s failed (exit %d) notes %s" $candidate $case $corner $detail \
                [dict get $r rc] [join [dict get $r notes] ,]]
            continue
        }
        if {[dict get $r status] eq "unread"} {
            puts $f [format "%-9s %-6s %-14s %-26s unread: %s" $candidate $case $corner $detail [dict get $r reason]]
            continue
        }
        lassign [greatest [dict get $r t90] {IOUT1 IOUT2 IOUT3 IOUT4}] t90 output
        puts $f [format "%-9s %-6s %-14s %-26s t90 %10.4f us (%s) isu %12.6f nA notes %s" $candidate $case $corner \
            $detail $t90 $output [dict get $r isu] [join [dict get $r notes] ,]]
    }
    close $f
    puts "startup_study: wrote $out/summary.txt, [dict size $runs] runs"
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {dm::startup_study::main $::argv} msg opts]} {
        if {[dict get $opts -errorcode] ne {DM FAIL}} {return -options $opts $msg}
        puts stderr "startup_study: FAIL: $msg"
        exit 1
    }
}
