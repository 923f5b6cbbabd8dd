# sizing/unit_study.tcl -- the unit study: n, Vov, gm/Id, mismatch sigma and gate area against unit L.
# Measures, for each study point (unit W x L), with benches/unit_op.sp the nfet and pfet operating point of a
# 10 uA device of n = 1..n_last parallel units (tt, 27 C), picks the n whose nfet Vov is nearest 0.2 V, then with
# benches/unit_mc.sp the sigma of (IA - IB) / mean of two such nfet sinks over Monte Carlo samples (tt_mm, 27 C),
# and the Pelgrom hand figure (gm/Id) * sigma(dVth). Checks that mismatch is on (sigma > 0; the same seeds give the
# same figures; other seeds give other figures; sample k alone is reproduced by its seed; section tt gives
# sigma = 0) and that n separate units give the sigma of one m = n instance.
# Run from anywhere: tclsh sizing/unit_study.tcl ?-samples N? ?-jobs J? ?-points {name ...}?
# Writes build/run/unit-study/: one folder per ngspice run (deck, .spiceinit, stdout.log, stderr.log),
# results.csv (one row per point), op-sweep.csv (every n), checks.csv, runs.csv (command, times, exit code).
# Exits 1 on a missing figure, an ngspice error or exit code, a line of ngspice output it cannot parse, or a
# failed check. Loops are limited by count; nothing is timed out.

package require Tcl 8.6
package require csv

namespace eval dm::unit_study {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable out [file join $root build run unit-study]
    # Study points: name -> {W L} in um. w2_l2 is the plan's earlier probe point.
    variable points {w2_l2 {2 2} w4_l2 {4 2} w4_l4 {4 4} w4_l6 {4 6}}
    variable order {w4_l2 w4_l4 w4_l6 w2_l2}
    variable check_point w4_l4
    variable samples 1000
    variable check_samples 200
    variable jobs 3
    variable seed_first 1001
    variable seed_other 50001
    variable n_last 24
    variable vov_target 0.2
    variable id_ua 10.0
    # Every record key each deck prints, in order.
    variable op_keys {n_units nfet_id_ua nfet_id_err_ppm nfet_vgs_v nfet_vds_v nfet_vth_v nfet_vov_v
        nfet_vdsat_v nfet_gm_us nfet_gmid_per_v nfet_gds_ns pfet_id_ua pfet_id_err_ppm pfet_vgs_v pfet_vds_v
        pfet_vth_v pfet_vov_v pfet_vdsat_v pfet_gm_us pfet_gmid_per_v pfet_gds_ns}
    variable mc_keys {sample seed ia_ua ib_ua dii_pct dvth_mv}
    variable mc_keys_novth {sample seed ia_ua ib_ua dii_pct}
    variable mc_sum_keys {samples ia_mean_ua dii_mean_pct dii_sigma_pct dvth_mean_mv dvth_sigma_mv}
    variable mc_sum_keys_novth {samples ia_mean_ua dii_mean_pct dii_sigma_pct}
    # ngspice lines that carry no figure and are expected; anything else fails the run.
    variable quiet {
        {^$}
        {^option SCALE: Scale is set to 1e-06 for instance and model parameters$}
        {^ ?Reference value : +[-+0-9.e]+$}
        {^Circuit: \* unit_(op|mc): }
        {^Reset re-loads circuit \* unit_op: }
        {^No\. of Data Rows : 1$}
        {^Note: Compatibility modes selected: hs a$}
        {^Note: Simulation executed from \.control section *$}
        {^Using SPARSE 1\.3 as Direct Linear Solver$}
        {^Doing analysis at TEMP = 27\.000000 and TNOM = 27\.000000$}
    }
    variable runs {}
    variable checks {}
    variable failures 0
}

# ---------------------------------------------------------------- failing

# Print MSG and exit 1.
proc dm::unit_study::die {msg} {
    puts stderr "unit_study: FAIL: $msg"
    exit 1
}

# Record one check; a failed one is counted and the driver exits 1 at the end.
proc dm::unit_study::check {name ok figure {run ""}} {
    variable checks
    variable failures
    set result [expr {$ok ? "pass" : "FAIL"}]
    lappend checks [list $name $run $figure $result]
    puts [format "check %-24s %-4s %s" $name $result $figure]
    if {!$ok} {incr failures}
}

# ---------------------------------------------------------------- decks

# Read the deck SRC, rewrite each NAME=VALUE of PARAMS on its .param line, optionally set the .lib section
# (LIB) and expand the `unit-array` lines into N separate units (UNITS > 0); return the text.
proc dm::unit_study::deck_text {src params {lib ""} {units 0}} {
    set f [open $src r]
    set lines [split [read $f] \n]
    close $f
    set done [dict create]
    set out {}
    set expanded 0
    foreach line $lines {
        if {[string match -nocase {.param *} $line]} {
            dict for {name value} $params {
                set re "(\[ \t\])[string tolower $name]=\[^ \t\]+"
                if {[regsub -nocase -- $re $line "\\1$name=$value" line]} {
                    dict set done $name 1
                }
            }
        }
        if {$lib ne "" && [regexp {^\.lib (\S+) (\S+)$} $line -> path section]} {
            set line ".lib $path $lib"
            dict set done .lib 1
        }
        if {$units > 0 && [string match {*$ unit-array} $line]} {
            set re {^(X\S+)\s+(\S+\s+\S+\s+\S+\s+\S+\s+\S+)\s+(.*)\s+m=\{n_units\}\s+mult=\{n_units\}\s+\$ unit-array$}
            if {![regexp $re $line -> inst nodes rest]} {
                die "$src: unit-array line not in the form the driver expands: $line"
            }
            for {set u 1} {$u <= $units} {incr u} {
                lappend out "${inst}_u$u $nodes $rest m=1 mult=1"
            }
            incr expanded
            continue
        }
        lappend out $line
    }
    dict for {name value} $params {
        if {![dict exists $done $name]} {die "$src: no .param line sets $name"}
    }
    if {$lib ne "" && ![dict exists $done .lib]} {die "$src: no .lib line to set to $lib"}
    if {$units > 0 && $expanded == 0} {die "$src: no unit-array line to expand"}
    return [join $out \n]
}

# Make the folder of run NAME afresh with its deck and a .spiceinit; return the folder.
proc dm::unit_study::prepare {name deck text} {
    variable out
    set dir [file join $out $name]
    file delete -force $dir
    file mkdir $dir
    set f [open [file join $dir [file tail $deck]] w]
    puts $f $text
    close $f
    # The kit's ngspice settings (hsa compatibility, no model check) and one thread per run.
    set f [open [file join $dir .spiceinit] w]
    puts $f "* written by sizing/unit_study.tcl"
    puts $f "set ngbehavior=hsa"
    puts $f "set ng_nomodcheck"
    puts $f "set num_threads=1"
    close $f
    return $dir
}

# ---------------------------------------------------------------- running

# Run every job {name dir deck} with at most JOBS ngspice processes at once; wait for all.
proc dm::unit_study::run_all {joblist} {
    variable jobs
    variable pending $joblist
    variable active 0
    variable done_all 0
    if {[llength $joblist] == 0} {return}
    while {$active < $jobs && [llength $pending] > 0} {start_next}
    vwait [namespace current]::done_all
}

# Start the next pending job.
proc dm::unit_study::start_next {} {
    variable pending
    variable active
    variable runs
    set job [lindex $pending 0]
    set pending [lrange $pending 1 end]
    lassign $job name dir deck
    set here [pwd]
    cd $dir
    set chan [open [list |ngspice -b $deck 2> stderr.log] r]
    cd $here
    fconfigure $chan -blocking 0 -buffering line
    set log [open [file join $dir stdout.log] w]
    incr active
    dict set runs $name [dict create dir $dir deck $deck \
        command "cd build/run/unit-study/$name && ngspice -b $deck" \
        start [clock milliseconds] end 0 rc -1]
    puts "run   $name: started"
    fileevent $chan readable [list [namespace current]::on_read $name $chan $log]
}

# Copy ngspice's stdout to the run's log; at its end record the exit code and start the next job.
proc dm::unit_study::on_read {name chan log} {
    variable active
    variable pending
    variable runs
    variable done_all
    while {[gets $chan line] >= 0} {puts $log $line}
    if {![eof $chan]} {return}
    fconfigure $chan -blocking 1
    set rc 0
    if {[catch {close $chan} msg opts]} {
        set code [dict get $opts -errorcode]
        set rc [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : 1}]
    }
    close $log
    dict set runs $name end [clock milliseconds]
    dict set runs $name rc $rc
    set secs [expr {([dict get $runs $name end] - [dict get $runs $name start]) / 1000.0}]
    puts [format "run   %s: exit %d, %.1f s" $name $rc $secs]
    incr active -1
    if {[llength $pending] > 0} {
        start_next
    } elseif {$active == 0} {
        set done_all 1
    }
}

# ---------------------------------------------------------------- parsing

# Parse run NAME's logs into a list of {key value} pairs; fail on a non-zero exit, any stderr line, or any
# stdout line that is neither `name = number` nor an expected ngspice line.
proc dm::unit_study::parse {name} {
    variable runs
    variable quiet
    set dir [dict get $runs $name dir]
    set rc [dict get $runs $name rc]
    if {$rc != 0} {die "$name: ngspice exit code $rc (see $dir/stdout.log, stderr.log)"}
    set f [open [file join $dir stderr.log] r]
    set err [string trim [read $f]]
    close $f
    if {$err ne ""} {die "$name: ngspice wrote to stderr: [lindex [split $err \n] 0]"}
    set f [open [file join $dir stdout.log] r]
    set text [read $f]
    close $f
    set pairs {}
    set lineno 0
    set num {[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?}
    foreach line [split $text \n] {
        incr lineno
        if {[regexp "^(\[a-z\]\[a-z0-9_\]*) = ($num)\$" $line -> key value]} {
            lappend pairs [list $key $value]
            continue
        }
        set known 0
        foreach re $quiet {
            if {[regexp $re $line]} {set known 1; break}
        }
        if {!$known} {die "$name: stdout.log line $lineno not parsed: $line"}
    }
    return $pairs
}

# Group PAIRS into records: a record starts at key FIRST and must hold exactly KEYS in order.
# Pairs whose first key is SUMFIRST form one closing record with SUMKEYS. Return {records summary}.
proc dm::unit_study::records {name pairs first keys {sumfirst ""} {sumkeys {}}} {
    set recs {}
    set sum {}
    set cur {}
    set curkeys {}
    set insum 0
    foreach p $pairs {
        lassign $p key value
        if {$key eq $first || ($sumfirst ne "" && $key eq $sumfirst)} {
            if {[llength $cur]} {
                if {$insum} {die "$name: a record follows the summary"}
                lappend recs $cur
            }
            set cur [dict create]
            set insum [expr {$key eq $sumfirst}]
            set curkeys [expr {$insum ? $sumkeys : $keys}]
        }
        if {![llength $curkeys]} {die "$name: figure $key before any record"}
        set want [lindex $curkeys [dict size $cur]]
        if {$key ne $want} {die "$name: figure $key where $want was due"}
        dict set cur $key $value
    }
    if {![llength $cur]} {die "$name: no figures"}
    if {[dict size $cur] != [llength $curkeys]} {
        die "$name: last record ends after [dict size $cur] of [llength $curkeys] figures"
    }
    if {$insum} {set sum $cur} else {lappend recs $cur}
    if {$sumfirst ne "" && ![llength $sum]} {die "$name: no summary record ($sumfirst)"}
    return [list $recs $sum]
}

# ---------------------------------------------------------------- statistics

proc dm::unit_study::mean {xs} {
    set s 0.0
    foreach x $xs {set s [expr {$s + $x}]}
    return [expr {$s / [llength $xs]}]
}

# Sample standard deviation (N - 1).
proc dm::unit_study::sigma {xs} {
    set m [mean $xs]
    set s 0.0
    foreach x $xs {set s [expr {$s + ($x - $m) ** 2}]}
    return [expr {sqrt($s / ([llength $xs] - 1))}]
}

# Pearson correlation of two equal-length lists.
proc dm::unit_study::correl {xs ys} {
    set mx [mean $xs]
    set my [mean $ys]
    set sxy 0.0; set sxx 0.0; set syy 0.0
    foreach x $xs y $ys {
        set sxy [expr {$sxy + ($x - $mx) * ($y - $my)}]
        set sxx [expr {$sxx + ($x - $mx) ** 2}]
        set syy [expr {$syy + ($y - $my) ** 2}]
    }
    # No spread in either list: no correlation to measure; report 0.
    if {$sxx * $syy == 0.0} {return 0.0}
    return [expr {$sxy / sqrt($sxx * $syy)}]
}

proc dm::unit_study::column {recs key} {
    set out {}
    foreach r $recs {lappend out [dict get $r $key]}
    return $out
}

# ---------------------------------------------------------------- the kit's coefficient

# sw_mm_vth0 of the nfet_g5v0d10v5 (V um per device) from the kit's model file, read at run time.
proc dm::unit_study::kit_mm_vth0 {} {
    set path [file join $::env(PDK_ROOT) sky130A libs.tech combined continuous models_global.spice]
    set f [open $path r]
    set text [read $f]
    close $f
    if {![regexp {sw_mm_vth0_sky130_fd_pr__nfet_g5v0d10v5\s*=\s*([0-9.eE+-]+)} $text -> v]} {
        die "$path: no sw_mm_vth0_sky130_fd_pr__nfet_g5v0d10v5"
    }
    return $v
}

# ---------------------------------------------------------------- phases

# Phase 1: the operating-point sweep of every point; return dict point -> list of op records.
proc dm::unit_study::op_phase {plist} {
    variable points
    variable root
    variable n_last
    variable op_keys
    set deck [file join $root benches unit_op.sp]
    set joblist {}
    foreach p $plist {
        lassign [dict get $points $p] w l
        set text [deck_text $deck [dict create w_unit $w l_unit $l n_first 1 n_last $n_last]]
        lappend joblist [list op_$p [prepare op_$p $deck $text] unit_op.sp]
    }
    run_all $joblist
    set result [dict create]
    foreach p $plist {
        lassign [records op_$p [parse op_$p] n_units $op_keys] recs
        if {[llength $recs] != $n_last} {die "op_$p: [llength $recs] records, $n_last due"}
        set k 0
        set clean {}
        foreach r $recs {
            incr k
            if {[dict get $r n_units] != $k} {die "op_$p: record $k has n_units [dict get $r n_units]"}
            dict set r n_units $k
            foreach pol {nfet pfet} {
                if {[dict get $r ${pol}_id_err_ppm] > 10} {
                    die "op_$p: n = $k: $pol Id [dict get $r ${pol}_id_ua] uA is more than 10 ppm off 10 uA"
                }
                if {abs([dict get $r ${pol}_vds_v] - 1.5) > 1e-6} {die "op_$p: n = $k: $pol |Vds| is not 1.5 V"}
            }
            lappend clean $r
        }
        dict set result $p $clean
    }
    return $result
}

# The record whose KEY is nearest TARGET.
proc dm::unit_study::nearest {recs key target} {
    set best {}
    foreach r $recs {
        set d [expr {abs([dict get $r $key] - $target)}]
        if {![llength $best] || $d < [lindex $best 0]} {set best [list $d $r]}
    }
    return [lindex $best 1]
}

# One Monte Carlo job: NAME, point P's W and L, N units, gate voltage VG, SEED, COUNT samples, .lib section LIB,
# EXPAND > 0 for separate units.
proc dm::unit_study::mc_job {name p n vg seed count {lib ""} {expand 0}} {
    variable points
    variable root
    lassign [dict get $points $p] w l
    set deck [file join $root benches unit_mc.sp]
    set params [dict create w_unit $w l_unit $l n_units $n vg_bias $vg seed_first $seed n_samples $count \
        read_vth [expr {$expand ? 0 : 1}]]
    set text [deck_text $deck $params $lib [expr {$expand ? $n : 0}]]
    return [list $name [prepare $name $deck $text] unit_mc.sp]
}

# Parse Monte Carlo run NAME with COUNT samples from SEED; check the deck's summary against the samples.
proc dm::unit_study::mc_result {name count seed {vth 1}} {
    variable mc_keys
    variable mc_keys_novth
    variable mc_sum_keys
    variable mc_sum_keys_novth
    variable id_ua
    set keys [expr {$vth ? $mc_keys : $mc_keys_novth}]
    set sumkeys [expr {$vth ? $mc_sum_keys : $mc_sum_keys_novth}]
    lassign [records $name [parse $name] sample $keys samples $sumkeys] recs sum
    if {[llength $recs] != $count} {die "$name: [llength $recs] samples, $count due"}
    set k 0
    foreach r $recs {
        if {[dict get $r sample] != $k || [dict get $r seed] != $seed + $k} {
            die "$name: record $k has sample [dict get $r sample], seed [dict get $r seed]"
        }
        incr k
    }
    set dii [column $recs dii_pct]
    set s [sigma $dii]
    set sdeck [dict get $sum dii_sigma_pct]
    if {abs($s - $sdeck) > 1e-6 * abs($s) + 1e-12} {die "$name: deck sigma $sdeck %, driver sigma $s %"}
    set ia [mean [column $recs ia_ua]]
    if {abs($ia - $id_ua) > 0.05 * $id_ua} {die "$name: mean IA $ia uA is more than 5 % off $id_ua uA"}
    set res [dict create recs $recs sigma_dii_pct $s mean_dii_pct [mean $dii] ia_mean_ua $ia \
        ib_mean_ua [mean [column $recs ib_ua]] lag1 [correl [lrange $dii 0 end-1] [lrange $dii 1 end]]]
    if {$vth} {
        set dv [column $recs dvth_mv]
        dict set res sigma_dvth_mv [sigma $dv]
        dict set res correl_dii_dvth [correl $dii $dv]
    }
    return $res
}

# ---------------------------------------------------------------- output

proc dm::unit_study::write_csv {file header rows} {
    variable out
    set f [open [file join $out $file] w]
    puts $f [csv::join $header]
    foreach r $rows {puts $f [csv::join $r]}
    close $f
}

proc dm::unit_study::g {x} {return [format %.6g $x]}

# ---------------------------------------------------------------- main

# Read the options into the namespace variables; return the list of points.
proc dm::unit_study::options {argv} {
    variable points
    variable order
    variable samples
    variable check_samples
    variable jobs
    set plist $order
    if {[llength $argv] % 2} {die "option [lindex $argv end] has no value"}
    foreach {opt val} $argv {
        switch -- $opt {
            -samples {set samples $val}
            -jobs {set jobs $val}
            -points {set plist $val}
            default {die "unknown option $opt (options: -samples N, -jobs J, -points {name ...})"}
        }
    }
    if {![string is integer -strict $samples] || $samples < 100} {die "-samples $samples: at least 100"}
    if {![string is integer -strict $jobs] || $jobs < 1 || $jobs > 3} {die "-jobs $jobs: 1 to 3"}
    set check_samples [expr {min($check_samples, $samples)}]
    foreach p $plist {
        if {![dict exists $points $p]} {die "-points: unknown point $p (known: [dict keys $points])"}
    }
    return $plist
}

# Check the tools and the kit; return {library-path ngspice-version}.
proc dm::unit_study::tools {} {
    if {![info exists ::env(PDK_ROOT)]} {die "PDK_ROOT is not set"}
    set lib [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    if {![file readable $lib]} {die "$lib is not readable"}
    if {[catch {exec ngspice --version} ver]} {die "ngspice --version failed: $ver"}
    if {![regexp {ngspice-[0-9]+} $ver ngver]} {die "ngspice --version names no version: $ver"}
    return [list $lib $ngver]
}

# From the op sweeps OPS pick, per point, the record whose nfet Vov is nearest the target; check that the
# sweep brackets the target for both polarities. Return dict point -> record.
proc dm::unit_study::choose {plist ops} {
    variable vov_target
    set chosen [dict create]
    foreach p $plist {
        set recs [dict get $ops $p]
        set r [nearest $recs nfet_vov_v $vov_target]
        dict set chosen $p $r
        foreach pol {nfet pfet} {
            set lo [dict get [lindex $recs end] ${pol}_vov_v]
            set hi [dict get [lindex $recs 0] ${pol}_vov_v]
            check bracket_${pol}_$p [expr {$lo < $vov_target && $hi > $vov_target}] \
                [format "%s Vov %.4f V at n = 1 to %.4f V at n = %d brackets %.2f V" $pol $hi $lo \
                    [llength $recs] $vov_target] op_$p
        }
        puts [format "op    %s: n = %d, Vov = %.4f V, Vgs = %.6f V" $p [dict get $r n_units] \
            [dict get $r nfet_vov_v] [dict get $r nfet_vgs_v]]
    }
    return $chosen
}

# The Monte Carlo jobs: one per point at its chosen n; the seed and mismatch checks at the check point.
proc dm::unit_study::mc_jobs {plist chosen} {
    variable samples
    variable check_samples
    variable seed_first
    variable seed_other
    variable check_point
    set joblist {}
    foreach p $plist {
        set r [dict get $chosen $p]
        lappend joblist [mc_job mc_$p $p [dict get $r n_units] [dict get $r nfet_vgs_v] $seed_first $samples]
    }
    if {$check_point ni $plist} {return $joblist}
    set cp $check_point
    set r [dict get $chosen $cp]
    set n [dict get $r n_units]
    set vg [dict get $r nfet_vgs_v]
    lappend joblist [mc_job mc_${cp}_repeat $cp $n $vg $seed_first $samples]
    lappend joblist [mc_job mc_${cp}_otherseed $cp $n $vg $seed_other $check_samples]
    lappend joblist [mc_job mc_${cp}_reseed $cp $n $vg [expr {$seed_first + 7}] 3]
    lappend joblist [mc_job mc_${cp}_mmoff $cp $n $vg $seed_first $check_samples tt]
    lappend joblist [mc_job mc_${cp}_units $cp $n $vg $seed_other $samples "" 1]
    return $joblist
}

# Parse each point's Monte Carlo run; return dict point -> result.
proc dm::unit_study::mc_points {plist} {
    variable samples
    variable seed_first
    set mcs [dict create]
    foreach p $plist {
        set res [mc_result mc_$p $samples $seed_first]
        dict set mcs $p $res
        check sigma_positive_$p [expr {[dict get $res sigma_dii_pct] > 0.1}] \
            [format "sigma(dI/I) = %.4f %%, %d samples" [dict get $res sigma_dii_pct] $samples] mc_$p
        check lag1_$p [expr {abs([dict get $res lag1]) < 0.2}] \
            [format "correlation of sample k with k+1 = %.3f" [dict get $res lag1]] mc_$p
    }
    return $mcs
}

# The proof that mismatch is on and seeded, at the check point; MAIN is its Monte Carlo result.
proc dm::unit_study::proof {main} {
    variable samples
    variable check_samples
    variable seed_first
    variable seed_other
    variable check_point
    set cp $check_point
    set rep [mc_result mc_${cp}_repeat $samples $seed_first]
    set same [expr {[dict get $main recs] eq [dict get $rep recs]}]
    check same_seed_same_figures $same \
        [format "%d of %d samples equal in every printed digit; sigma %.6f %% and %.6f %%" \
            [expr {$same ? $samples : 0}] $samples [dict get $main sigma_dii_pct] [dict get $rep sigma_dii_pct]] \
        mc_${cp}_repeat
    set oth [mc_result mc_${cp}_otherseed $check_samples $seed_other]
    set ndiff 0
    foreach a [lrange [dict get $main recs] 0 [expr {$check_samples - 1}]] b [dict get $oth recs] {
        if {[dict get $a dii_pct] != [dict get $b dii_pct]} {incr ndiff}
    }
    check other_seed_other_figures [expr {$ndiff == $check_samples}] \
        [format "%d of %d samples differ; sigma %.4f %% (seeds %d..)" $ndiff $check_samples \
            [dict get $oth sigma_dii_pct] $seed_other] mc_${cp}_otherseed
    set res [mc_result mc_${cp}_reseed 3 [expr {$seed_first + 7}]]
    set ok 1
    foreach k {0 1 2} {
        set a [lindex [dict get $main recs] [expr {$k + 7}]]
        set b [lindex [dict get $res recs] $k]
        foreach key {ia_ua ib_ua dii_pct dvth_mv} {
            if {[dict get $a $key] ne [dict get $b $key]} {set ok 0}
        }
    }
    check seed_per_sample $ok \
        "samples 7, 8, 9 of mc_$cp rerun alone from seeds [expr {$seed_first + 7}].. give equal figures" \
        mc_${cp}_reseed
    set off [mc_result mc_${cp}_mmoff $check_samples $seed_first]
    set maxabs 0.0
    foreach x [column [dict get $off recs] dii_pct] {set maxabs [expr {max($maxabs, abs($x))}]}
    check mismatch_off_section_tt [expr {$maxabs < 1e-6 && [dict get $off sigma_dvth_mv] == 0.0}] \
        [format "section tt (MC_MM_SWITCH = 0): max |dI/I| = %g %% (limit 1e-6 %%), sigma(dVth) = %g mV" \
            $maxabs [dict get $off sigma_dvth_mv]] mc_${cp}_mmoff
    set uni [mc_result mc_${cp}_units $samples $seed_other 0]
    set ratio [expr {[dict get $uni sigma_dii_pct] / [dict get $main sigma_dii_pct]}]
    # Two independent sigma estimates of N samples each: their ratio has a standard error of 1 / sqrt(N - 1).
    set tol [expr {4.0 / sqrt($samples - 1)}]
    check units_equal_m_form [expr {abs($ratio - 1.0) < $tol}] \
        [format "n separate units: sigma %.4f %%; one m = n instance: %.4f %%; ratio %.3f (limit 1 +- %.3f)" \
            [dict get $uni sigma_dii_pct] [dict get $main sigma_dii_pct] $ratio $tol] mc_${cp}_units
}

# One results.csv row for point P, with the Pelgrom hand check.
proc dm::unit_study::point_row {p op mc pop avt_kit_mvum} {
    variable points
    variable samples
    variable seed_first
    lassign [dict get $points $p] w l
    set n [dict get $op n_units]
    set area [expr {$n * $w * $l}]
    set gmid [dict get $op nfet_gmid_per_v]
    set vov [dict get $op nfet_vov_v]
    set sdv [dict get $mc sigma_dvth_mv]
    set avt_eff [expr {$sdv * sqrt($area)}]
    set hand_eff [expr {$gmid * $sdv * 1e-3 * 100}]
    set hand_kit [expr {$gmid * $avt_kit_mvum / sqrt($area) * 1e-3 * 100}]
    set hand_sq [expr {2.0 / $vov * $sdv * 1e-3 * 100}]
    set sim [dict get $mc sigma_dii_pct]
    set ratio [expr {$sim / $hand_eff}]
    check pelgrom_$p [expr {$ratio > 0.5 && $ratio < 2.0}] \
        [format "simulated %.4f %% against (gm/Id) sigma(dVth) = %.4f %%: ratio %.3f (limit 0.5 to 2)" \
            $sim $hand_eff $ratio] mc_$p
    set pn [dict get $pop n_units]
    return [list $p $w $l $n [g $area] [g [dict get $op nfet_vgs_v]] [g [dict get $op nfet_vth_v]] [g $vov] \
        [g [dict get $op nfet_vdsat_v]] [g $gmid] [g [dict get $op nfet_gm_us]] [g [dict get $op nfet_gds_ns]] \
        [g [expr {2 * $vov}]] $samples $seed_first [expr {$seed_first + $samples - 1}] \
        [g $sim] [g [dict get $mc mean_dii_pct]] [g [dict get $mc ia_mean_ua]] [g $sdv] [g $avt_eff] \
        [g $avt_kit_mvum] [g $hand_eff] [g $hand_kit] [g $hand_sq] [g $ratio] [g [dict get $mc correl_dii_dvth]] \
        $pn [g [expr {$pn * $w * $l}]] [g [dict get $pop pfet_vov_v]] [g [dict get $pop pfet_vth_v]] \
        [g [dict get $pop pfet_gmid_per_v]] op_$p mc_$p]
}

# Write op-sweep.csv, checks.csv and runs.csv.
proc dm::unit_study::write_tables {plist ops} {
    variable points
    variable op_keys
    variable checks
    variable runs
    set rows {}
    foreach p $plist {
        lassign [dict get $points $p] w l
        foreach r [dict get $ops $p] {
            set row [list $p $w $l]
            foreach k $op_keys {lappend row [g [dict get $r $k]]}
            lappend row op_$p
            lappend rows $row
        }
    }
    write_csv op-sweep.csv [concat {point w_um l_um} $op_keys {run}] $rows
    write_csv checks.csv {check run figure result} $checks
    set rows {}
    dict for {name r} $runs {
        lappend rows [list $name [dict get $r command] \
            [format %.1f [expr {([dict get $r end] - [dict get $r start]) / 1000.0}]] [dict get $r rc]]
    }
    write_csv runs.csv {run command seconds exit_code} $rows
}

proc dm::unit_study::main {argv} {
    variable out
    variable samples
    variable jobs
    variable seed_first
    variable vov_target
    variable check_point
    variable failures
    set plist [options $argv]
    lassign [tools] lib ngver
    file mkdir $out
    set t0 [clock milliseconds]
    set started [clock format [clock seconds] -format "%Y-%m-%d %H:%M:%S %Z"]
    set cores [exec nproc]
    puts "unit_study: points $plist; $samples samples from seed $seed_first; at most $jobs ngspice runs at once;\
        $cores cores; $ngver"

    # Phase 1: operating points; n for the nfet Vov nearest 0.2 V.
    set ops [op_phase $plist]
    set chosen [choose $plist $ops]
    # Phase 2: Monte Carlo at the chosen n, and the seed and mismatch checks.
    run_all [mc_jobs $plist $chosen]
    set mcs [mc_points $plist]
    if {$check_point in $plist} {
        proof [dict get $mcs $check_point]
    } else {
        check mismatch_proof 0 "not run: -points leaves out $check_point, where the seed and mismatch checks run"
    }
    # Figures per point.
    set avt_kit_mvum [expr {sqrt(2.0) * [kit_mm_vth0] * 1e3}]
    set rows {}
    foreach p $plist {
        set pop [nearest [dict get $ops $p] pfet_vov_v $vov_target]
        lappend rows [point_row $p [dict get $chosen $p] [dict get $mcs $p] $pop $avt_kit_mvum]
    }
    write_csv results.csv {point w_um l_um n_units area_um2 vgs_v vth_v vov_v vdsat_v gmid_per_v gm_us gds_ns
        two_vov_v samples seed_first seed_last sigma_dii_pct mean_dii_pct ia_mean_ua sigma_dvth_mv avt_eff_mvum
        avt_kit_mvum hand_gmid_sdvth_pct hand_gmid_avtkit_pct hand_sqlaw_pct sim_over_hand correl_dii_dvth
        pfet_n_units pfet_area_um2 pfet_vov_v pfet_vth_v pfet_gmid_per_v op_run mc_run} $rows
    write_tables $plist $ops
    set secs [expr {([clock milliseconds] - $t0) / 1000.0}]
    set f [open [file join $out summary.txt] w]
    puts $f "command: tclsh sizing/unit_study.tcl $argv"
    puts $f "started: $started"
    puts $f "machine: $cores cores, [exec uname -n]"
    puts $f "ngspice: $ngver"
    puts $f "kit: $lib"
    puts $f "samples: $samples per point from seed $seed_first, one seed per sample"
    puts $f "jobs: at most $jobs ngspice runs at once, one thread each"
    puts $f [format "wall time: %.1f s" $secs]
    puts $f "checks failed: $failures"
    close $f
    puts [format "unit_study: wrote %s/results.csv; %.1f s; %d check(s) failed" $out $secs $failures]
    if {$failures} {exit 1}
}

dm::unit_study::main $argv
