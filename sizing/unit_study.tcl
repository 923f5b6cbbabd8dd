package require Tcl 8.6
package require csv

source [file join [file dirname [file normalize [info script]]] figures.tcl]

namespace eval dm::unit_study {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable out [file join $root build run unit-study]
    # name -> {W L} in um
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
    variable mc_section tt_mm
    variable pelgrom_tol 0.15
    variable kit_files {}
    variable op_keys {n_units nfet_id_ua nfet_id_err_ppm nfet_vgs_v nfet_vds_v nfet_vth_v nfet_vov_v
        nfet_vdsat_v nfet_gm_us nfet_gmid_per_v nfet_gds_ns pfet_id_ua pfet_id_err_ppm pfet_vgs_v pfet_vds_v
        pfet_vth_v pfet_vov_v pfet_vdsat_v pfet_gm_us pfet_gmid_per_v pfet_gds_ns}
    variable mc_keys {sample seed ia_ua ib_ua dii_pct dvth_mv}
    variable mc_keys_novth {sample seed ia_ua ib_ua dii_pct}
    variable mc_sum_keys {samples ia_mean_ua dii_mean_pct dii_sigma_pct dvth_mean_mv dvth_sigma_mv}
    variable mc_sum_keys_novth {samples ia_mean_ua dii_mean_pct dii_sigma_pct}
    # ngspice lines that carry no figure; any other line fails the run
    variable quiet {
        {^$}
        {^option SCALE: Scale is set to 1e-06 for instance and model parameters$}
        {^ ?Reference value : +[-+0-9.e]+$}
        {^Circuit: unit_(op|mc): }
        {^Reset re-loads circuit unit_op: }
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

proc dm::unit_study::die {msg} {
    return -code error -level 2 -errorcode {DM FAIL} $msg
}

# record one check
proc dm::unit_study::check {name ok figure {run ""}} {
    variable checks
    variable failures
    set result [expr {$ok ? "pass" : "FAIL"}]
    lappend checks [list $name $run $figure $result]
    puts [format "check %-24s %-4s %s" $name $result $figure]
    if {!$ok} {incr failures}
}

# deck copy with its parameters set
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

# run folder with deck and .spiceinit
proc dm::unit_study::prepare {name deck text} {
    variable out
    set dir [file join $out $name]
    file delete -force $dir
    file mkdir $dir
    set f [open [file join $dir [file tail $deck]] w]
    puts $f $text
    close $f
    set f [open [file join $dir .spiceinit] w]
    puts $f "set ngbehavior=hsa"
    puts $f "set ng_nomodcheck"
    puts $f "set num_threads=1"
    close $f
    return $dir
}

# run jobs, at most JOBS at once
proc dm::unit_study::run_all {joblist} {
    variable jobs
    variable pending $joblist
    variable active 0
    variable done_all 0
    if {[llength $joblist] == 0} {return}
    while {$active < $jobs && [llength $pending] > 0} {start_next}
    vwait [namespace current]::done_all
}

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

# copy stdout to the log; at its end take the exit code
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

# figures and notes of run NAME
proc dm::unit_study::parse {name {notes {}}} {
    variable runs
    variable quiet
    set dir [dict get $runs $name dir]
    if {[catch {dm::figures::run_output $dir [dict get $runs $name rc] $quiet $notes} res]} {die "$name: $res"}
    return [list [dict get $res figures] [dict get $res notes]]
}

proc dm::unit_study::records {name pairs first keys {sumfirst ""} {sumkeys {}}} {
    if {[catch {dm::figures::records $pairs $first $keys $sumfirst $sumkeys} res]} {die "$name: $res"}
    return $res
}

proc dm::unit_study::mean {xs} {
    set s 0.0
    foreach x $xs {set s [expr {$s + $x}]}
    return [expr {$s / [llength $xs]}]
}

# sample standard deviation, N - 1
proc dm::unit_study::sigma {xs} {
    set m [mean $xs]
    set s 0.0
    foreach x $xs {set s [expr {$s + ($x - $m) ** 2}]}
    return [expr {sqrt($s / ([llength $xs] - 1))}]
}

proc dm::unit_study::correl {xs ys} {
    set mx [mean $xs]
    set my [mean $ys]
    set sxy 0.0
    set sxx 0.0
    set syy 0.0
    foreach x $xs y $ys {
        set sxy [expr {$sxy + ($x - $mx) * ($y - $my)}]
        set sxx [expr {$sxx + ($x - $mx) ** 2}]
        set syy [expr {$syy + ($y - $my) ** 2}]
    }
    # A list without spread has no correlation to measure, so 0 is reported.
    if {$sxx * $syy == 0.0} {return 0.0}
    return [expr {$sxy / sqrt($sxx * $syy)}]
}

proc dm::unit_study::column {recs key} {
    set out {}
    foreach r $recs {lappend out [dict get $r $key]}
    return $out
}

proc dm::unit_study::read_kit_file {path param} {
    return [dm::figures::slurp $path "holds $param"]
}

# the value of PARAM, set once in LINES
proc dm::unit_study::kit_value {path lines param} {
    set values {}
    foreach line $lines {
        if {[string match {\**} [string trimleft $line]]} continue
        set re "(^|\[\\s.+\])[string tolower $param]\\s*=\\s*(\[^\\s;\]*)"
        foreach {all lead value} [regexp -all -inline -nocase -- $re $line] {lappend values $value}
    }
    if {[llength $values] == 0} {die "$path: no value of $param"}
    if {[llength $values] > 1} {die "$path: $param is set [llength $values] times"}
    set v [lindex $values 0]
    if {![regexp "^$dm::figures::number\$" $v]} {die "$path: $param = '$v' is not a number"}
    return $v
}

# lines from the one matching FIRST up to the next matching LAST
proc dm::unit_study::block {lines first last} {
    set i [lsearch -regexp $lines $first]
    if {$i < 0} {return {}}
    set body [lrange $lines [expr {$i + 1}] end]
    set j [lsearch -regexp $body $last]
    if {$j < 0} {return {}}
    return [lrange $body 0 [expr {$j - 1}]]
}

# the kit's mismatch parameters of one device, the nfet_g5v0d10v5 unless named
proc dm::unit_study::kit_mismatch {lib global fet {dev sky130_fd_pr__nfet_g5v0d10v5}} {
    variable mc_section
    set mm sw_mm_vth0_$dev

    set lines [split [read_kit_file $global $mm] \n]
    set kit [dict create sw_mm_vth0 [kit_value $global $lines $mm]]

    set lines [split [read_kit_file $lib mismatch_factor] \n]
    set body [block $lines "^\\.lib $mc_section\\s*\$" "^\\.endl $mc_section\\s*\$"]
    if {![llength $body]} {die "$lib: no section $mc_section (holds mismatch_factor)"}
    foreach param {mismatch_factor MC_MM_SWITCH} {
        dict set kit $param [kit_value "$lib, section $mc_section" $body $param]
    }

    # The hand figure holds only if delvto carries the term once, added, in this form.
    set lines [split [read_kit_file $fet "delvto of $dev"] \n]
    set body [block $lines "^\\.subckt +$dev +" {^\.ends}]
    if {![llength $body]} {die "$fet: no subcircuit $dev (holds delvto)"}
    set uses {}
    foreach line $body {
        if {![string match {\**} [string trimleft $line]] && [string first $mm $line] >= 0} {
            lappend uses [string map {" " ""} $line]
        }
    }
    set num $dm::figures::number
    set term "\[\{+\]$mm\\*mismatch_factor\\*MC_MM_SWITCH\\*AGAUSS\\(0,($num),($num)\\)/sqrt\\(l\\*w\\*mult\\)\[\}+-\]"
    set line [lindex $uses 0]
    if {[llength $uses] != 1 || ![string match {+delvto=*} $line] || ![regexp -- $term $line -> abs - - n]
            || $n == 0} {
        die "$fet: delvto of $dev does not hold the term\
            $mm*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,a,n)/sqrt(l*w*mult) once"
    }
    dict set kit agauss_sigma [expr {$abs / $n}]
    return $kit
}

# sigma of Vth between two devices, mV um
proc dm::unit_study::kit_avt {kit} {
    return [expr {sqrt(2.0) * [dict get $kit sw_mm_vth0] * [dict get $kit mismatch_factor] \
        * [dict get $kit MC_MM_SWITCH] * [dict get $kit agauss_sigma] * 1e3}]
}

# simulated sigma against the kit's Pelgrom figure
proc dm::unit_study::pelgrom {sim gmid area avt} {
    variable pelgrom_tol
    set hand [expr {$gmid * $avt / sqrt($area) * 1e-3 * 100}]
    set ratio [expr {$sim / $hand}]
    return [list $hand $ratio [expr {abs($ratio - 1.0) <= $pelgrom_tol}]]
}

# op sweep of every point
proc dm::unit_study::op_phase {plist} {
    variable points
    variable root
    variable n_last
    set deck [file join $root benches unit_op.sp]
    set joblist {}
    foreach p $plist {
        lassign [dict get $points $p] w l
        set text [deck_text $deck [dict create w_unit $w l_unit $l n_first 1 n_last $n_last]]
        lappend joblist [list op_$p [prepare op_$p $deck $text] unit_op.sp]
    }
    run_all $joblist
    set result [dict create]
    foreach p $plist {dict set result $p [op_result op_$p]}
    return $result
}

# op records of run NAME, checked
proc dm::unit_study::op_result {name} {
    variable n_last
    variable op_keys
    lassign [parse $name] pairs
    lassign [records $name $pairs n_units $op_keys] recs
    if {[llength $recs] != $n_last} {die "$name: [llength $recs] records, $n_last due"}
    set k 0
    set clean {}
    foreach r $recs {
        incr k
        if {[dict get $r n_units] != $k} {die "$name: record $k has n_units [dict get $r n_units]"}
        dict set r n_units $k
        foreach pol {nfet pfet} {
            if {[dict get $r ${pol}_id_err_ppm] > 10} {
                die "$name: n = $k: $pol Id [dict get $r ${pol}_id_ua] uA is more than 10 ppm off 10 uA"
            }
            if {abs([dict get $r ${pol}_vds_v] - 1.5) > 1e-6} {die "$name: n = $k: $pol |Vds| is not 1.5 V"}
        }
        lappend clean $r
    }
    return $clean
}

# the record whose KEY is nearest TARGET
proc dm::unit_study::nearest {recs key target} {
    set best {}
    foreach r $recs {
        set d [expr {abs([dict get $r $key] - $target)}]
        if {![llength $best] || $d < [lindex $best 0]} {set best [list $d $r]}
    }
    return [lindex $best 1]
}

# one Monte Carlo job; EXPAND > 0 for separate units
proc dm::unit_study::mc_job {name p n vg seed count {lib ""} {expand 0}} {
    variable points
    variable root
    variable mc_section
    if {$lib eq ""} {set lib $mc_section}
    lassign [dict get $points $p] w l
    set deck [file join $root benches unit_mc.sp]
    set params [dict create w_unit $w l_unit $l n_units $n vg_bias $vg seed_first $seed n_samples $count \
        read_vth [expr {$expand ? 0 : 1}]]
    set text [deck_text $deck $params $lib [expr {$expand ? $n : 0}]]
    return [list $name [prepare $name $deck $text] unit_mc.sp]
}

# Monte Carlo samples of run NAME, checked against the deck's summary
proc dm::unit_study::mc_result {name count seed {vth 1}} {
    variable mc_keys
    variable mc_keys_novth
    variable mc_sum_keys
    variable mc_sum_keys_novth
    variable id_ua
    lassign [parse $name dii_dead] pairs notes
    if {[llength $notes]} {
        lassign [lindex $notes 0] key words
        die "$name: [llength $notes] dead line(s), the first: $key: $words"
    }
    set keys [expr {$vth ? $mc_keys : $mc_keys_novth}]
    set sumkeys [expr {$vth ? $mc_sum_keys : $mc_sum_keys_novth}]
    lassign [records $name $pairs sample $keys samples $sumkeys] recs sum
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

proc dm::unit_study::write_csv {file header rows} {
    variable out
    set f [open [file join $out $file] w]
    puts $f [csv::join $header]
    foreach r $rows {puts $f [csv::join $r]}
    close $f
}

proc dm::unit_study::g {x} {return [format %.6g $x]}

proc dm::unit_study::options {argv} {
    variable points
    variable order
    variable samples
    variable check_samples
    variable jobs
    variable kit_files
    set plist $order
    set kit [file join $::env(PDK_ROOT) sky130A libs.tech combined]
    set kit_files [dict create -kit_lib [file join $kit sky130.lib.spice] \
        -kit_global [file join $kit continuous models_global.spice] \
        -kit_fet [file join $kit continuous models_fet.spice]]
    if {[llength $argv] % 2} {die "option [lindex $argv end] has no value"}
    foreach {opt val} $argv {
        switch -- $opt {
            -samples {set samples $val}
            -jobs {set jobs $val}
            -points {set plist $val}
            -kit_lib - -kit_global - -kit_fet {dict set kit_files $opt $val}
            default {
                die "unknown option $opt (options: -samples N, -jobs J, -points {name ...}, -kit_lib FILE,\
                    -kit_global FILE, -kit_fet FILE)"
            }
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

# library path and ngspice version
proc dm::unit_study::tools {} {
    set lib [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    if {![file readable $lib]} {die "$lib is not readable"}
    if {[catch {exec ngspice --version} ver]} {die "ngspice --version failed: $ver"}
    if {![regexp {ngspice-[0-9]+} $ver ngver]} {die "ngspice --version names no version: $ver"}
    return [list $lib $ngver]
}

# n nearest the Vov target, per point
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

# Monte Carlo jobs, with the proof runs at the check point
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

# Monte Carlo result per point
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

# mismatch on and seeded, at the check point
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

# results.csv row of point P, with the Pelgrom check
proc dm::unit_study::point_row {p op mc pop avt} {
    variable points
    variable samples
    variable seed_first
    variable pelgrom_tol
    lassign [dict get $points $p] w l
    set n [dict get $op n_units]
    set area [expr {$n * $w * $l}]
    set gmid [dict get $op nfet_gmid_per_v]
    set vov [dict get $op nfet_vov_v]
    set sdv [dict get $mc sigma_dvth_mv]
    set sim [dict get $mc sigma_dii_pct]
    set avt_run [expr {$sdv * sqrt($area)}]
    set hand_run [expr {$gmid * $sdv * 1e-3 * 100}]
    set hand_sq [expr {2.0 / $vov * $sdv * 1e-3 * 100}]
    lassign [pelgrom $sim $gmid $area $avt] hand ratio ok
    check pelgrom_$p $ok \
        [format "simulated %.4f %% against the kit's (gm/Id) AVT / sqrt(nWL) = %.4f %%: ratio %.3f\
            (limit %.2f to %.2f)" $sim $hand $ratio [expr {1 - $pelgrom_tol}] [expr {1 + $pelgrom_tol}]] mc_$p
    set pn [dict get $pop n_units]
    return [list $p $w $l $n [g $area] [g [dict get $op nfet_vgs_v]] [g [dict get $op nfet_vth_v]] [g $vov] \
        [g [dict get $op nfet_vdsat_v]] [g $gmid] [g [dict get $op nfet_gm_us]] [g [dict get $op nfet_gds_ns]] \
        [g [expr {2 * $vov}]] $samples $seed_first [expr {$seed_first + $samples - 1}] \
        [g $sim] [g [dict get $mc mean_dii_pct]] [g [dict get $mc ia_mean_ua]] [g $sdv] [g $avt_run] \
        [g $avt] [g $hand] [g $ratio] [g $hand_run] [g [expr {$sim / $hand_run}]] [g $hand_sq] \
        [g [dict get $mc correl_dii_dvth]] \
        $pn [g [expr {$pn * $w * $l}]] [g [dict get $pop pfet_vov_v]] [g [dict get $pop pfet_vth_v]] \
        [g [dict get $pop pfet_gmid_per_v]] op_$p mc_$p]
}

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
    variable kit_files
    variable mc_section
    if {![info exists ::env(PDK_ROOT)]} {die "PDK_ROOT is not set"}
    set plist [options $argv]
    lassign [tools] lib ngver
    set kit [kit_mismatch [dict get $kit_files -kit_lib] [dict get $kit_files -kit_global] \
        [dict get $kit_files -kit_fet]]
    set avt [kit_avt $kit]
    file mkdir $out
    set t0 [clock milliseconds]
    set started [clock format [clock seconds] -format "%Y-%m-%d %H:%M:%S %Z"]
    set cores [exec nproc]
    puts "unit_study: points $plist; $samples samples from seed $seed_first; at most $jobs ngspice runs at once;\
        $cores cores; $ngver"
    puts [format "kit   sw_mm_vth0 %g V um, mismatch_factor %g, MC_MM_SWITCH %g (%s), AGAUSS sigma %g:\
        AVT %.4f mV um" [dict get $kit sw_mm_vth0] [dict get $kit mismatch_factor] [dict get $kit MC_MM_SWITCH] \
        $mc_section [dict get $kit agauss_sigma] $avt]

    set ops [op_phase $plist]
    set chosen [choose $plist $ops]

    run_all [mc_jobs $plist $chosen]
    set mcs [mc_points $plist]
    if {$check_point in $plist} {
        proof [dict get $mcs $check_point]
    } else {
        check mismatch_proof 0 "not run: -points leaves out $check_point, where the seed and mismatch checks run"
    }

    set rows {}
    foreach p $plist {
        set pop [nearest [dict get $ops $p] pfet_vov_v $vov_target]
        lappend rows [point_row $p [dict get $chosen $p] [dict get $mcs $p] $pop $avt]
    }
    write_csv results.csv {point w_um l_um n_units area_um2 vgs_v vth_v vov_v vdsat_v gmid_per_v gm_us gds_ns
        two_vov_v samples seed_first seed_last sigma_dii_pct mean_dii_pct ia_mean_ua sigma_dvth_mv avt_run_mvum
        avt_kit_mvum hand_kit_pct sim_over_hand_kit hand_run_pct sim_over_hand_run hand_sqlaw_pct correl_dii_dvth
        pfet_n_units pfet_area_um2 pfet_vov_v pfet_vth_v pfet_gmid_per_v op_run mc_run} $rows
    write_tables $plist $ops
    set secs [expr {([clock milliseconds] - $t0) / 1000.0}]
    set f [open [file join $out summary.txt] w]
    puts $f "command: tclsh sizing/unit_study.tcl $argv"
    puts $f "started: $started"
    puts $f "machine: $cores cores, [exec uname -n]"
    puts $f "ngspice: $ngver"
    puts $f "kit: $lib"
    dict for {opt path} $kit_files {puts $f "kit parameters ($opt): $path"}
    puts $f [format "kit: sw_mm_vth0 %g, mismatch_factor %g, MC_MM_SWITCH %g, AGAUSS sigma %g, AVT %.4f mV um" \
        [dict get $kit sw_mm_vth0] [dict get $kit mismatch_factor] [dict get $kit MC_MM_SWITCH] \
        [dict get $kit agauss_sigma] $avt]
    puts $f "samples: $samples per point from seed $seed_first, one seed per sample"
    puts $f "jobs: at most $jobs ngspice runs at once, one thread each"
    puts $f [format "wall time: %.1f s" $secs]
    puts $f "checks failed: $failures"
    close $f
    puts [format "unit_study: wrote %s/results.csv; %.1f s; %d check(s) failed" $out $secs $failures]
    if {$failures} {die "$failures check(s) failed"}
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {dm::unit_study::main $::argv} msg opts]} {
        if {[dict get $opts -errorcode] ne {DM FAIL}} {return -options $opts $msg}
        puts stderr "unit_study: FAIL: $msg"
        exit 1
    }
}
