package require Tcl 8.6

source [file join [file dirname [file normalize [info script]]] figures.tcl]

namespace eval dm::bmref_hand {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable out [file join $root build run bmref-hand]
    variable guard [file join $root benches guard.spice]
    variable sink dm_cascode_n_6x6x6x6x6x6_vb2s2_cc_r4_d2
    variable device sky130_fd_pr__nfet_g5v0d10v5
    variable outputs 4
    # the kit files of each corner, as signoff's decks include them
    variable corners {
        tt {process tt res nom cap nom rescap res_typical__cap_typical temp 27 vdd 3.3}
        ss_hot_rlow {process ss res low cap low rescap res_low__cap_low temp 125 vdd 3.6}
        fs_cold_rhigh {process fs res high cap high rescap res_high__cap_high temp -40 vdd 3.0}
    }
    # hand sweep from, to, largest step and nominal VDD (V)
    variable sweep {3.0 3.6 0.01 3.3}
    # bench / hand, inclusive
    variable limits {rout {0.9 1.1} supply {0.9 1.1} supply_cold {0.9 1.1}}
    # The hand psrr is a DC slope, so psrr.sp is run a second time at 10 Hz, where no capacitance acts yet, and
    # held to it. At 10 kHz the start-up's drain junction from VBP to VSSU already takes some 2 dB off at tt, which
    # is the circuit's response and not a fault of the measurement. A factor of 2 in the ripple moves psrr by 6.0 dB.
    variable psrr_limits {-0.5 0.5}
    # Each run has its corner, the notes that fail it and the records of dm::figures::records. Where given, mended
    # holds the notes of a point that was solved again and mended, and replace the deck's lines that the run
    # changes, each followed by its new text. ss_hot_rlow is the supply row's worst corner, and fs_cold_rhigh the
    # cold corner where the bench read a third above the sweep at looser tolerances.
    variable runs {
        hand {corner tt notes {role_error hand_dead}
            records {gm_us {gm_us gmbs_us gds_ns id_ua}
                vdd_v {vdd_v iout_ua vdd_low_v i_low_ua vdd_high_v i_high_ua psrr_10_db}}}
        rout {corner tt notes rout_dead records {rout_mohm rout_mohm}}
        psrr {corner tt notes psrr_dead records {psrr_10k_db psrr_10k_db}}
        psrr_10 {corner tt notes psrr_dead replace {{ac lin 1 10k 10k} {ac lin 1 10 10}}
            records {psrr_10k_db psrr_10k_db}}
        supply {corner ss_hot_rlow notes supply_dead records {i33_ua {i33_ua dii_pct}}}
        sweep {corner ss_hot_rlow notes {sweep_dead sweep_false} mended false_solution
            records {vdd_v {vdd_v iout_ua}}}
        supply_cold {corner fs_cold_rhigh notes supply_dead records {i33_ua {i33_ua dii_pct}}}
        sweep_cold {corner fs_cold_rhigh notes {sweep_dead sweep_false} mended false_solution
            records {vdd_v {vdd_v iout_ua}}}
    }
    # ngspice lines that carry no figure; any other line fails the run
    variable quiet {
        {^$}
        {^Note: Compatibility modes selected: hs a$}
        {^Circuit: (supply|rout|psrr|supply_sweep|bmref_hand): }
        {^option SCALE: Scale is set to 1e-06 for instance and model parameters$}
        {^Doing analysis at TEMP = -?[0-9]+\.0+ and TNOM = 27\.0+$}
        {^Using SPARSE 1\.3 as Direct Linear Solver$}
        {^( ?Reference value : +[-+0-9.e]+)+$}
        {^No\. of Data Rows : [0-9]+$}
        {^Note: Simulation executed from \.control section *$}
    }
    variable stderr_quiet $dm::figures::solver_notes
    # each run's count of points solved again
    variable resolved {}
    variable checks {}
    variable failures 0
}

interp alias {} dm::bmref_hand::die {} dm::figures::fail

interp alias {} dm::bmref_hand::slurp {} dm::figures::slurp

interp alias {} dm::bmref_hand::check {} dm::figures::check dm::bmref_hand 6

# The block's schematic and cell views, from the bmref [[cell]] of the signoff configuration TOML.
proc dm::bmref_hand::cell_files {toml} {
    variable root
    variable sink
    set lines [split [slurp $toml "signoff configuration"] \n]
    set cell ""
    set files {}
    set inlist 0
    foreach line $lines {
        if {$inlist} {
            if {[regexp {^\s*\]\s*$} $line]} break
            if {![regexp {^\s*"([^"]+)",?\s*$} $line -> path]} {die "$toml: not a file of the schematic list: $line"}
            lappend files [file join $root $path]
            continue
        }
        if {[regexp {^\s*\[\[?([a-z_]+)\]\]?\s*$} $line -> table]} {
            set cell [expr {$table eq "cell" ? "unnamed" : ""}]
        } elseif {$cell ne "" && [regexp {^\s*name\s*=\s*"([^"]*)"\s*$} $line -> name]} {
            set cell $name
        } elseif {$cell eq "bmref" && [regexp {^\s*schematic\s*=\s*\[\s*$} $line]} {
            set inlist 1
        }
    }
    if {!$inlist} {die "$toml: no schematic list of the cell bmref"}
    if {![llength $files]} {die "$toml: the schematic list of bmref is empty"}
    foreach path $files {
        if {![file isfile $path] || ![file readable $path]} {die "$path: not readable (schematic of bmref)"}
    }
    set views [lsearch -all -inline $files */$sink.spice]
    if {[llength $views] != 1} {die "$toml: [llength $views] views of $sink in the schematic list of bmref, 1 due"}
    return $files
}

# output 1's units of the sink cell's view: {bottom {xu...} cascode {xu...}}
proc dm::bmref_hand::view_units {path} {
    variable sink
    variable device
    set lines [split [slurp $path "schematic view of $sink"] \n]
    set head [lsearch -exact $lines ".subckt $sink IIN IB OUT1 OUT2 OUT3 OUT4 OUT5 S B"]
    set tail [lsearch -exact $lines ".ends $sink"]
    if {$head < 0 || $tail < $head} {die "$path: no .subckt $sink IIN IB OUT1 OUT2 OUT3 OUT4 OUT5 S B ... .ends"}
    set roles [dict create bottom {} cascode {}]
    set num $dm::figures::number
    foreach line [lrange $lines $head+1 $tail-1] {
        if {[string match {\**} $line] || [string trim $line] eq ""} continue
        if {![regexp "^(XU\[0-9\]+) (\\S+) (\\S+) (\\S+) B $device w=$num l=$num\$" $line -> unit d g s]} {
            die "$path: unit line not in the form 'XUn D G S B $device w=W l=L': $line"
        }
        switch -- "$d $g $s" {
            "X1 IIN S" {dict lappend roles bottom [string tolower $unit]}
            "OUT1 IB X1" {dict lappend roles cascode [string tolower $unit]}
        }
    }
    set counts [lmap role {bottom cascode} {llength [dict get $roles $role]}]
    if {[lindex $counts 0] == 0 || [lindex $counts 0] != [lindex $counts 1]} {
        die "$path: output 1 has [lindex $counts 0] bottom units (X1 IIN S) and [lindex $counts 1] cascode units\
            (OUT1 IB X1), the same number of each due"
    }
    return $roles
}

# the kit's lines for CORNER, as signoff writes them
proc dm::bmref_hand::corner_header {corner kit} {
    variable corners
    if {![dict exists $corners $corner]} {die "no corner $corner (corners: [dict keys $corners])"}
    set spec [dict get $corners $corner]
    dict with spec {}
    set lines [list ".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1"]
    lappend lines {*}[dm::figures::kit_includes $kit $corner $process $res $cap $rescap]
    lappend lines ".temp $temp" ".param vdd=$vdd"
    return $lines
}

# The decks carry no models, temperature or cells of their own, as signoff supplies them; the run adds them
# below the title line. ROLES sets the unit lists of the hand deck, and REPLACE, pairs of a line and its new text,
# changes each line, which the deck must hold exactly once.
proc dm::bmref_hand::deck_text {deck corner kit cells {roles {}} {replace {}}} {
    variable guard
    set lines [split [slurp $deck "deck"] \n]
    foreach line $lines {
        if {[regexp -nocase {^\s*\.(lib|temp|include)\M} $line]} {
            die "$deck: a line of its own sets models, temperature or cells: $line"
        }
    }
    foreach {old new} $replace {
        set hits [lsearch -all -exact [lmap line $lines {string trim $line}] $old]
        if {[llength $hits] != 1} {die "$deck: [llength $hits] lines '$old', 1 due"}
        lset lines [lindex $hits 0] $new
    }
    dict for {role units} $roles {
        set hits [lsearch -all -regexp $lines "^set $role = \\( .* \\)\$"]
        if {[llength $hits] != 1} {die "$deck: [llength $hits] 'set $role = ( ... )' lines, 1 due"}
        lset lines [lindex $hits 0] "set $role = ( [join $units] )"
    }
    if {![file isfile $guard] || ![file readable $guard]} {die "$guard: not readable (dead-output guard)"}
    set includes [lmap path [list {*}$cells $guard] {string cat ".include " $path}]
    return [join [linsert $lines 1 {*}[corner_header $corner $kit] {*}$includes] \n]
}

# run NAME's deck in OUT/NAME; returns its records and summary
proc dm::bmref_hand::simulate {name deck kit cells {roles {}}} {
    variable out
    variable runs
    set dir [file join $out $name]
    set replace [expr {[dict exists $runs $name replace] ? [dict get $runs $name replace] : {}}]
    set text [deck_text $deck [dict get $runs $name corner] $kit $cells $roles $replace]
    set rc [dm::figures::ngspice $dir $name.sp $text]
    return [run_result $name $dir $rc]
}

# records and summary of NAME's run in DIR, which exited with RC
proc dm::bmref_hand::run_result {name dir rc} {
    variable runs
    variable quiet
    variable stderr_quiet
    variable outputs
    variable resolved
    set notes [dict get $runs $name notes]
    set mended [expr {[dict exists $runs $name mended] ? [dict get $runs $name mended] : {}}]
    # a deck that stops on a note quits with exit code 1, so its notes are looked for first
    set log [file join $dir stdout.log]
    if {[file readable $log]} {
        foreach line [split [slurp $log "$name output"] \n] {
            if {[regexp {^([a-z_]+): } $line -> key] && $key in $notes} {die "$name: $line"}
        }
    }
    if {[catch {dm::figures::run_output $dir $rc $quiet [concat $notes $mended] $stderr_quiet} res]} {
        die "$name: $res"
    }
    dict set resolved $name [llength [dict get $res notes]]
    if {[catch {dm::figures::records [dict get $res figures] {*}[dict get $runs $name records]} recs]} {
        die "$name: $recs"
    }
    if {$name in {rout psrr psrr_10 supply supply_cold} && [llength [lindex $recs 0]] != $outputs} {
        die "$name: [llength [lindex $recs 0]] outputs, $outputs due"
    }
    return $recs
}

# Rout of output 1 from its units' figures: ro_c + ro_b + (gm_c + gmbs_c) ro_c ro_b, units in parallel
proc dm::bmref_hand::rout_hand {records summary roles} {
    set bottom [llength [dict get $roles bottom]]
    set cascode [llength [dict get $roles cascode]]
    if {[llength $records] != $bottom + $cascode} {
        die "hand: [llength $records] unit records, $bottom bottom and $cascode cascode units due"
    }
    set sums [dict create bottom {gm 0.0 gmbs 0.0 gds 0.0 id 0.0} cascode {gm 0.0 gmbs 0.0 gds 0.0 id 0.0}]
    foreach rec $records role [concat [lrepeat $bottom bottom] [lrepeat $cascode cascode]] {
        foreach key {gm gmbs gds id} figure {gm_us gmbs_us gds_ns id_ua} {
            dict set sums $role $key [expr {[dict get $sums $role $key] + [dict get $rec $figure]}]
        }
    }
    set iout [dict get $summary iout_ua]
    foreach role {bottom cascode} {
        set id [dict get $sums $role id]
        if {abs($id - $iout) > 1e-3 * abs($iout)} {
            die "hand: the $role units of output 1 carry $id uA, not its $iout uA"
        }
        if {!([dict get $sums $role gds] > 0)} {die "hand: the $role units' gds sum to [dict get $sums $role gds] nS"}
    }
    # nS to MOhm, and uS times MOhm is a plain gain
    set ro_c [expr {1e3 / [dict get $sums cascode gds]}]
    set ro_b [expr {1e3 / [dict get $sums bottom gds]}]
    set gm_c [dict get $sums cascode gm]
    set gmbs_c [dict get $sums cascode gmbs]
    set rout [expr {$ro_c + $ro_b + ($gm_c + $gmbs_c) * $ro_c * $ro_b}]
    return [dict create gm_c_us $gm_c gmbs_c_us $gmbs_c ro_c_mohm $ro_c ro_b_mohm $ro_b rout_mohm $rout]
}

# (max - min) / I(nominal) of the sweep's points, in %, with where the extremes lie
proc dm::bmref_hand::sweep_change {records} {
    variable sweep
    lassign $sweep from to step nominal
    set tol 1e-6
    if {[llength $records] < 2} {die "sweep: [llength $records] points"}
    set first [dict get [lindex $records 0] vdd_v]
    set last [dict get [lindex $records end] vdd_v]
    if {abs($first - $from) > $tol || abs($last - $to) > $tol} {
        die "sweep: runs from $first V to $last V, $from V to $to V due"
    }
    set prev ""
    set inom ""
    foreach rec $records {
        set v [dict get $rec vdd_v]
        set i [dict get $rec iout_ua]
        if {$prev ne "" && !($v > $prev && $v - $prev <= $step + $tol)} {
            die "sweep: a step from $prev V to $v V, each step up by at most $step V due"
        }
        set prev $v
        if {abs($v - $nominal) <= $tol} {set inom $i}
        if {![info exists high] || $i > $high} {
            set high $i
            set vhigh $v
        }
        if {![info exists low] || $i < $low} {
            set low $i
            set vlow $v
        }
    }
    if {$inom eq ""} {die "sweep: no point at $nominal V"}
    if {!($inom > 0)} {die "sweep: I($nominal V) = $inom uA; the change needs a current there"}
    return [dict create dii_pct [expr {100.0 * ($high - $low) / $inom}] inom_ua $inom high_ua $high \
        vhigh_v $vhigh low_ua $low vlow_v $vlow points [llength $records]]
}

# -20 log10 of the relative supply slope (dI/I) / (dV/V) of two operating points
proc dm::bmref_hand::psrr_dc {summary} {
    dict with summary {}
    if {!($vdd_high_v > $vdd_low_v)} {die "hand: the slope's supplies $vdd_low_v V and $vdd_high_v V are not in order"}
    if {!($iout_ua > 0)} {die "hand: iout_ua = $iout_ua; the slope needs a current"}
    set slope [expr {(($i_high_ua - $i_low_ua) / $iout_ua) / (($vdd_high_v - $vdd_low_v) / $vdd_v)}]
    if {$slope == 0} {die "hand: the current does not move between $vdd_low_v V and $vdd_high_v V"}
    return [dict create slope $slope psrr_db [expr {-20.0 * log10(abs($slope))}]]
}

# bench against hand: {ratio ok}
proc dm::bmref_hand::ratio {key bench hand} {
    variable limits
    lassign [dict get $limits $key] lo hi
    if {!($hand > 0) || !($bench > 0)} {return [list 0.0 0]}
    set r [expr {$bench / $hand}]
    return [list $r [expr {$r >= $lo && $r <= $hi}]]
}

# hand DC psrr against the bench's at 10 Hz: {difference ok}
proc dm::bmref_hand::psrr_difference {bench hand} {
    variable psrr_limits
    lassign $psrr_limits lo hi
    set d [expr {$hand - $bench}]
    return [list $d [expr {$d >= $lo && $d <= $hi}]]
}

# the supply bench's IOUT1 figure of run NAME against the sweep SW at the same corner
proc dm::bmref_hand::supply_check {name bench sw} {
    variable limits
    variable runs
    lassign [dict get $limits $name] lo hi
    lassign [ratio supply [dict get $bench dii_pct] [dict get $sw dii_pct]] sr ok
    check $name $ok [format "IOUT1 at %s: bench %.4f %% (I(3.3 V) %.4f uA), sweep of %d points %.4f %%\
        (I(3.3 V) %.4f uA, least %.4f uA at %.2f V, most %.4f uA at %.2f V): ratio %.4f (limit %.2f to %.2f)" \
        [dict get $runs $name corner] [dict get $bench dii_pct] [dict get $bench i33_ua] [dict get $sw points] \
        [dict get $sw dii_pct] [dict get $sw inom_ua] [dict get $sw low_ua] [dict get $sw vlow_v] \
        [dict get $sw high_ua] [dict get $sw vhigh_v] $sr $lo $hi]
}

proc dm::bmref_hand::options {argv} {
    variable root
    set o [dict create -toml [file join $root signoff bmref.toml] \
        -kit [file join $::env(PDK_ROOT) sky130A libs.tech combined] \
        -hand_deck [file join $root benches bmref_hand.sp] -rout_deck [file join $root benches rout.sp] \
        -psrr_deck [file join $root benches psrr.sp] -supply_deck [file join $root benches supply.sp] \
        -sweep_deck [file join $root benches supply_sweep.sp]]
    if {[llength $argv] % 2} {die "option [lindex $argv end] has no value"}
    foreach {opt val} $argv {
        if {![dict exists $o $opt]} {die "unknown option $opt (options: [dict keys $o], each with a path)"}
        dict set o $opt [file normalize $val]
    }
    return $o
}

proc dm::bmref_hand::main {argv} {
    variable root
    variable out
    variable sink
    variable failures
    variable checks
    variable limits
    variable psrr_limits
    variable runs
    variable resolved
    if {![info exists ::env(PDK_ROOT)]} {die "PDK_ROOT is not set"}
    set o [options $argv]
    set kit [dict get $o -kit]
    set cells [cell_files [dict get $o -toml]]
    set roles [view_units [lsearch -inline $cells */$sink.spice]]
    foreach corner [lsort -unique [lmap {name run} $runs {dict get $run corner}]] {corner_header $corner $kit}
    file mkdir $out

    lassign [simulate hand [dict get $o -hand_deck] $kit $cells $roles] units op
    set r [rout_hand $units $op $roles]
    set p [psrr_dc $op]
    set rout_bench [dict get [lindex [lindex [simulate rout [dict get $o -rout_deck] $kit $cells] 0] 0] rout_mohm]
    set psrr_10k [dict get [lindex [lindex [simulate psrr [dict get $o -psrr_deck] $kit $cells] 0] 0] psrr_10k_db]
    set psrr_10 [dict get [lindex [lindex [simulate psrr_10 [dict get $o -psrr_deck] $kit $cells] 0] 0] psrr_10k_db]
    set supply_bench [lindex [lindex [simulate supply [dict get $o -supply_deck] $kit $cells] 0] 0]
    set s [sweep_change [lindex [simulate sweep [dict get $o -sweep_deck] $kit $cells] 0]]
    set cold_bench [lindex [lindex [simulate supply_cold [dict get $o -supply_deck] $kit $cells] 0] 0]
    set c [sweep_change [lindex [simulate sweep_cold [dict get $o -sweep_deck] $kit $cells] 0]]

    puts [format "op     output 1 at tt: %.4f uA; cascode units %s, bottom units %s" [dict get $op iout_ua] \
        [join [dict get $roles cascode] ,] [join [dict get $roles bottom] ,]]
    puts [format "op     gm_c %.4f uS, gmbs_c %.4f uS, ro_c %.4f MOhm, ro_b %.6f MOhm" [dict get $r gm_c_us] \
        [dict get $r gmbs_c_us] [dict get $r ro_c_mohm] [dict get $r ro_b_mohm]]
    lassign [dict get $limits rout] lo hi
    lassign [ratio rout $rout_bench [dict get $r rout_mohm]] rr ok
    check rout $ok [format "IOUT1 at tt: bench %.4f MOhm, hand %.4f MOhm: ratio %.4f (limit %.2f to %.2f)" \
        $rout_bench [dict get $r rout_mohm] $rr $lo $hi]
    supply_check supply $supply_bench $s
    supply_check supply_cold $cold_bench $c
    lassign $psrr_limits lo hi
    lassign [psrr_difference $psrr_10 [dict get $p psrr_db]] pd ok
    check psrr $ok [format "IOUT1 at tt: bench %.4f dB at 10 Hz, hand %.4f dB at DC (slope %.6f from %.2f V to %.2f V):\
        difference %.4f dB (limit %.1f to %.1f dB)" $psrr_10 [dict get $p psrr_db] [dict get $p slope] \
        [dict get $op vdd_low_v] [dict get $op vdd_high_v] $pd $lo $hi]
    puts [format "psrr   IOUT1 at tt: bench %.4f dB at 10 kHz, not checked" $psrr_10k]

    set f [open [file join $out summary.txt] w]
    puts $f "command: tclsh sizing/bmref_hand.tcl $argv"
    if {![catch {exec git -C $root rev-parse --short HEAD} head]} {
        set dirty [expr {[catch {exec git -C $root status --porcelain --untracked-files=no} st] || $st ne ""}]
        puts $f "commit: $head[expr {$dirty ? " with uncommitted changes" : ""}]"
    }
    dict for {opt path} $o {puts $f "$opt: $path"}
    puts $f [format "hand rout: gm_c %.6f uS, gmbs_c %.6f uS, ro_c %.6f MOhm, ro_b %.6f MOhm, Rout %.6f MOhm" \
        [dict get $r gm_c_us] [dict get $r gmbs_c_us] [dict get $r ro_c_mohm] [dict get $r ro_b_mohm] \
        [dict get $r rout_mohm]]
    foreach {name sw} [list sweep $s sweep_cold $c] {
        puts $f [format "hand %s at %s: %.6f %%, I(3.3 V) %.6f uA, least %.6f uA at %.2f V, most %.6f uA at %.2f V,\
            %d of %d points solved again" $name [dict get $runs $name corner] [dict get $sw dii_pct] \
            [dict get $sw inom_ua] [dict get $sw low_ua] [dict get $sw vlow_v] [dict get $sw high_ua] \
            [dict get $sw vhigh_v] [dict get $resolved $name] [dict get $sw points]]
    }
    puts $f [format "hand psrr: slope %.8f, %.6f dB at DC, %.6f dB at 10 Hz" [dict get $p slope] \
        [dict get $p psrr_db] [dict get $op psrr_10_db]]
    puts $f [format "bench psrr of IOUT1: %.6f dB at 10 Hz, %.6f dB at 10 kHz" $psrr_10 $psrr_10k]
    foreach c $checks {puts $f "check [join $c { }]"}
    close $f
    puts [format "bmref_hand: wrote %s/summary.txt; %d check(s) failed" $out $failures]
    if {$failures} {die "$failures check(s) failed"}
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {dm::bmref_hand::main $::argv} msg opts]} {
        if {[dict get $opts -errorcode] ne {DM FAIL}} {return -options $opts $msg}
        puts stderr "bmref_hand: FAIL: $msg"
        exit 1
    }
}
