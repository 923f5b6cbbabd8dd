package require tcltest 2.5
namespace import -force ::tcltest::*

namespace eval unit_test {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable runs [file join $root build run tests unit-study]
    variable kit [file join $::env(PDK_ROOT) sky130A libs.tech combined]
    variable mm sw_mm_vth0_sky130_fd_pr__nfet_g5v0d10v5
}
source [file join $unit_test::root sizing unit_study.tcl]

proc unit_test::slurp {path} {
    set f [open $path r]
    set text [read $f]
    close $f
    return $text
}

proc unit_test::spit {path text} {
    file mkdir [file dirname $path]
    set f [open $path w]
    puts -nonewline $f $text
    close $f
}

# run NAME of the driver, made of the given logs
proc unit_test::fake {name stdout {stderr ""} {rc 0}} {
    variable runs
    set dir [file join $runs fake $name]
    file delete -force $dir
    spit [file join $dir stdout.log] $stdout
    spit [file join $dir stderr.log] $stderr
    dict set dm::unit_study::runs $name [dict create dir $dir rc $rc]
}

proc unit_test::figure {key value} {
    return [format "%s = %.9e" $key $value]
}

# op sweep output with EDITS {n key value ...}
proc unit_test::op_text {{edits {}} {count 24}} {
    set lines {"Circuit: unit_op: operating point" ""}
    for {set n 1} {$n <= $count} {incr n} {
        set vov [expr {0.445 / sqrt($n)}]
        set r [dict create n_units $n]
        foreach pol {nfet pfet} {
            dict set r ${pol}_id_ua 10.0
            dict set r ${pol}_id_err_ppm 0.001
            dict set r ${pol}_vgs_v [expr {0.8 + $vov}]
            dict set r ${pol}_vds_v 1.5
            dict set r ${pol}_vth_v 0.8
            dict set r ${pol}_vov_v $vov
            dict set r ${pol}_vdsat_v [expr {0.9 * $vov}]
            dict set r ${pol}_gm_us 83.0
            dict set r ${pol}_gmid_per_v 8.3
            dict set r ${pol}_gds_ns 86.0
        }
        foreach {k key value} $edits {
            if {$k == $n} {dict set r $key $value}
        }
        lappend lines "No. of Data Rows : 1"
        dict for {key value} $r {lappend lines [figure $key $value]}
    }
    return "[join $lines \n]\n"
}

# Monte Carlo output of COUNT samples from SEED with EDITS {k key value ...}, where k may be all.
# The deck's sigma is printed times SIGMA_FACTOR.
proc unit_test::mc_text {count seed {edits {}} {sigma_factor 1.0}} {
    set lines {}
    set dii {}
    set dvth {}
    set ia {}
    for {set k 0} {$k < $count} {incr k} {
        set d [expr {1.2 * sin(1.7 * $k + 0.3)}]
        set r [dict create sample $k seed [expr {$seed + $k}] ia_ua [expr {10.0 + $d / 20}] \
            ib_ua [expr {10.0 - $d / 20}] dii_pct $d dvth_mv [expr {-$d / 0.83}]]
        foreach {e key value} $edits {
            if {$e eq "all" || $e == $k} {dict set r $key $value}
        }
        lappend dii [dict get $r dii_pct]
        lappend dvth [dict get $r dvth_mv]
        lappend ia [dict get $r ia_ua]
        lappend lines "No. of Data Rows : 1"
        dict for {key value} $r {lappend lines [figure $key $value]}
    }
    lappend lines [figure samples $count] [figure ia_mean_ua [dm::unit_study::mean $ia]] \
        [figure dii_mean_pct [dm::unit_study::mean $dii]] \
        [figure dii_sigma_pct [expr {[dm::unit_study::sigma $dii] * $sigma_factor}]] \
        [figure dvth_mean_mv [dm::unit_study::mean $dvth]] [figure dvth_sigma_mv [dm::unit_study::sigma $dvth]]
    return "[join $lines \n]\n"
}

# an error's message, or "no error"
proc unit_test::failure {script} {
    if {[catch {uplevel 1 $script} msg]} {return $msg}
    return "no error"
}

# op records

test unit-op-clean {a clean sweep gives 24 records} -body {
    unit_test::fake op_clean [unit_test::op_text]
    llength [dm::unit_study::op_result op_clean]
} -result 24

test unit-op-id-err-below {nfet Id 9.999 ppm off 10 uA passes} -body {
    unit_test::fake op_id [unit_test::op_text {7 nfet_id_err_ppm 9.999}]
    llength [dm::unit_study::op_result op_id]
} -result 24

test unit-op-id-err-above {nfet Id 10.001 ppm off 10 uA fails} -body {
    unit_test::fake op_id [unit_test::op_text {7 nfet_id_err_ppm 10.001}]
    unit_test::failure {dm::unit_study::op_result op_id}
} -result {op_id: n = 7: nfet Id 1.000000000e+01 uA is more than 10 ppm off 10 uA}

test unit-op-id-err-above-pfet {pfet Id 10.001 ppm off 10 uA fails} -body {
    unit_test::fake op_id [unit_test::op_text {24 pfet_id_err_ppm 10.001}]
    unit_test::failure {dm::unit_study::op_result op_id}
} -result {op_id: n = 24: pfet Id 1.000000000e+01 uA is more than 10 ppm off 10 uA}

test unit-op-vds-inside {|Vds| 0.9 uV off 1.5 V passes} -body {
    unit_test::fake op_vds [unit_test::op_text {3 nfet_vds_v 1.5000009 4 pfet_vds_v 1.4999991}]
    llength [dm::unit_study::op_result op_vds]
} -result 24

test unit-op-vds-above {|Vds| 1.1 uV above 1.5 V fails} -body {
    unit_test::fake op_vds [unit_test::op_text {3 nfet_vds_v 1.5000011}]
    unit_test::failure {dm::unit_study::op_result op_vds}
} -result {op_vds: n = 3: nfet |Vds| is not 1.5 V}

test unit-op-vds-below {|Vds| 1.1 uV below 1.5 V fails} -body {
    unit_test::fake op_vds [unit_test::op_text {4 pfet_vds_v 1.4999989}]
    unit_test::failure {dm::unit_study::op_result op_vds}
} -result {op_vds: n = 4: pfet |Vds| is not 1.5 V}

test unit-op-short {a sweep of 23 records fails} -body {
    unit_test::fake op_short [unit_test::op_text {} 23]
    unit_test::failure {dm::unit_study::op_result op_short}
} -result {op_short: 23 records, 24 due}

test unit-op-sequence {a record out of sequence fails} -body {
    unit_test::fake op_seq [unit_test::op_text {5 n_units 6}]
    unit_test::failure {dm::unit_study::op_result op_seq}
} -result {op_seq: record 5 has n_units 6.000000000e+00}

test unit-op-missing-figure {a record without its gds figure fails} -body {
    set text [unit_test::op_text]
    set at [string first "nfet_gds_ns" $text [string first "n_units = 9" $text]]
    set end [string first \n $text $at]
    unit_test::fake op_miss [string replace $text $at $end]
    unit_test::failure {dm::unit_study::op_result op_miss}
} -result {op_miss: figure pfet_id_ua where nfet_gds_ns was due}

test unit-op-garbled {a garbled figure line fails} -body {
    unit_test::fake op_garbled [string map {"nfet_vth_v = 8.000000000e-01" "nfet_vth_v = 8.0000e-01x"} \
        [unit_test::op_text]]
    unit_test::failure {dm::unit_study::op_result op_garbled}
} -match glob -result {op_garbled: stdout.log line * not parsed: nfet_vth_v = 8.0000e-01x}

test unit-op-stderr {a run with an ngspice error fails} -body {
    unit_test::fake op_err [unit_test::op_text] "Error: argument out of range for divide\n"
    unit_test::failure {dm::unit_study::op_result op_err}
} -result {op_err: ngspice wrote to stderr: Error: argument out of range for divide}

# Monte Carlo records

test unit-mc-clean {a clean run gives its samples and a sigma} -body {
    unit_test::fake mc_clean [unit_test::mc_text 50 1001]
    set res [dm::unit_study::mc_result mc_clean 50 1001]
    list [llength [dict get $res recs]] [expr {[dict get $res sigma_dii_pct] > 0.5}]
} -result {50 1}

test unit-mc-ia-low-inside {mean IA 9.501 uA passes} -body {
    unit_test::fake mc_ia [unit_test::mc_text 50 1001 {all ia_ua 9.501}]
    format %.3f [dict get [dm::unit_study::mc_result mc_ia 50 1001] ia_mean_ua]
} -result 9.501

test unit-mc-ia-low-outside {mean IA 9.499 uA fails} -body {
    unit_test::fake mc_ia [unit_test::mc_text 50 1001 {all ia_ua 9.499}]
    unit_test::failure {dm::unit_study::mc_result mc_ia 50 1001}
} -match glob -result {mc_ia: mean IA 9.49* uA is more than 5 % off 10.0 uA}

test unit-mc-ia-high-inside {mean IA 10.499 uA passes} -body {
    unit_test::fake mc_ia [unit_test::mc_text 50 1001 {all ia_ua 10.499}]
    format %.3f [dict get [dm::unit_study::mc_result mc_ia 50 1001] ia_mean_ua]
} -result 10.499

test unit-mc-ia-high-outside {mean IA 10.501 uA fails} -body {
    unit_test::fake mc_ia [unit_test::mc_text 50 1001 {all ia_ua 10.501}]
    unit_test::failure {dm::unit_study::mc_result mc_ia 50 1001}
} -match glob -result {mc_ia: mean IA 10.50* uA is more than 5 % off 10.0 uA}

test unit-mc-sigma-inside {the deck's sigma 0.5 ppm off the driver's passes} -body {
    unit_test::fake mc_sigma [unit_test::mc_text 50 1001 {} [expr {1 + 0.5e-6}]]
    llength [dict get [dm::unit_study::mc_result mc_sigma 50 1001] recs]
} -result 50

test unit-mc-sigma-outside {the deck's sigma 2 ppm off the driver's fails} -body {
    unit_test::fake mc_sigma [unit_test::mc_text 50 1001 {} [expr {1 + 2e-6}]]
    unit_test::failure {dm::unit_study::mc_result mc_sigma 50 1001}
} -match glob -result {mc_sigma: deck sigma * %, driver sigma * %}

test unit-mc-short {49 samples where 50 are due fails} -body {
    unit_test::fake mc_short [unit_test::mc_text 49 1001]
    unit_test::failure {dm::unit_study::mc_result mc_short 50 1001}
} -result {mc_short: 49 samples, 50 due}

test unit-mc-seed {a sample with the wrong seed fails} -body {
    unit_test::fake mc_seed [unit_test::mc_text 50 1001 {5 seed 1007}]
    unit_test::failure {dm::unit_study::mc_result mc_seed 50 1001}
} -result {mc_seed: record 5 has sample 5.000000000e+00, seed 1.007000000e+03}

test unit-mc-dead-line {a dead sample fails the run} -body {
    set text [unit_test::mc_text 50 1001]
    set from [string first "dii_pct" $text [string first "sample = 3.0" $text]]
    set to [string first \n $text [string first "dvth_mv" $text $from]]
    unit_test::fake mc_dead [string replace $text $from $to "dii_dead: sample 3: IA or IB under 5 uA; no dii_pct\n"]
    unit_test::failure {dm::unit_study::mc_result mc_dead 50 1001}
} -result {mc_dead: 1 dead line(s), the first: dii_dead: sample 3: IA or IB under 5 uA; no dii_pct}

test unit-mc-missing-figure {a sample short of its last figure fails} -body {
    set text [unit_test::mc_text 50 1001]
    set from [string first "dvth_mv" $text [string first "sample = 2.0" $text]]
    set to [string first \n $text $from]
    unit_test::fake mc_miss [string replace $text $from $to]
    unit_test::failure {dm::unit_study::mc_result mc_miss 50 1001}
} -result {mc_miss: record 2 ends after 5 of 6 figures}

test unit-mc-garbled {a garbled figure line fails} -body {
    set text [unit_test::mc_text 50 1001]
    set from [string first "ia_ua" $text [string first "sample = 4.0" $text]]
    set to [string first \n $text $from]
    unit_test::fake mc_garbled [string replace $text $from [expr {$to - 1}] "ia_ua = nan"]
    unit_test::failure {dm::unit_study::mc_result mc_garbled 50 1001}
} -match glob -result {mc_garbled: stdout.log line * not parsed: ia_ua = nan}

test unit-mc-exit-code {a run with a non-zero exit fails} -body {
    unit_test::fake mc_rc [unit_test::mc_text 50 1001] "" 1
    unit_test::failure {dm::unit_study::mc_result mc_rc 50 1001}
} -match glob -result {mc_rc: ngspice exit code 1 *}

# Pelgrom check, where gm/Id 10 1/V, AVT 10 mV um and 100 um2 give an estimate of 1 %

test unit-pelgrom-low-outside {simulated 0.8499 % against 1 % fails} -body {
    lindex [dm::unit_study::pelgrom 0.8499 10.0 100.0 10.0] 2
} -result 0

test unit-pelgrom-low-inside {simulated 0.8501 % against 1 % passes} -body {
    lindex [dm::unit_study::pelgrom 0.8501 10.0 100.0 10.0] 2
} -result 1

test unit-pelgrom-high-inside {simulated 1.1499 % against 1 % passes} -body {
    lindex [dm::unit_study::pelgrom 1.1499 10.0 100.0 10.0] 2
} -result 1

test unit-pelgrom-high-outside {simulated 1.1501 % against 1 % fails} -body {
    lindex [dm::unit_study::pelgrom 1.1501 10.0 100.0 10.0] 2
} -result 0

# kit parameters

# the kit's three files, with FILE (lib, global or fet) replaced by PATH
proc unit_test::kit_files {{file ""} {path ""}} {
    variable kit
    set files [dict create lib [file join $kit sky130.lib.spice] \
        global [file join $kit continuous models_global.spice] fet [file join $kit continuous models_fet.spice]]
    if {$file ne ""} {dict set files $file $path}
    return [list [dict get $files lib] [dict get $files global] [dict get $files fet]]
}

# a copy of the kit's FILE with MAP applied
proc unit_test::kit_copy {file map} {
    variable runs
    set src [lindex [kit_files] [lsearch {lib global fet} $file]]
    set text [slurp $src]
    set edited [string map $map $text]
    if {$edited eq $text} {error "$src: the edit changed nothing"}
    set path [file join $runs kit $file-[incr ::unit_test::copies] [file tail $src]]
    spit $path $edited
    return $path
}

test unit-kit-read {the kit's parameters and AVT} -body {
    set kit [dm::unit_study::kit_mismatch {*}[unit_test::kit_files]]
    list [dict get $kit sw_mm_vth0] [dict get $kit mismatch_factor] [dict get $kit MC_MM_SWITCH] \
        [dict get $kit agauss_sigma] [format %.4f [dm::unit_study::kit_avt $kit]]
} -result {8.200e-03 1 1 1.0 11.5966}

test unit-kit-global-missing {a missing global parameter file fails, naming the file and the parameter} -body {
    set path [file join $unit_test::runs kit none models_global.spice]
    unit_test::failure {dm::unit_study::kit_mismatch {*}[unit_test::kit_files global $path]}
} -match glob -result "*/kit/none/models_global.spice: not readable (holds $unit_test::mm)"

test unit-kit-global-garbled {a garbled sw_mm_vth0 fails, naming the file and the parameter} -body {
    set path [unit_test::kit_copy global [list "$unit_test::mm = 8.200e-03" "$unit_test::mm = 8.2OOe-03"]]
    unit_test::failure {dm::unit_study::kit_mismatch {*}[unit_test::kit_files global $path]}
} -match glob -result "*/models_global.spice: $unit_test::mm = '8.2OOe-03' is not a number"

test unit-kit-global-absent {a global file without sw_mm_vth0 fails} -body {
    set path [unit_test::kit_copy global [list "+ $unit_test::mm = 8.200e-03" "*+ $unit_test::mm = 8.200e-03"]]
    unit_test::failure {dm::unit_study::kit_mismatch {*}[unit_test::kit_files global $path]}
} -match glob -result "*/models_global.spice: no value of $unit_test::mm"

test unit-kit-global-twice {a global file that sets sw_mm_vth0 twice fails} -body {
    set path [unit_test::kit_copy global [list "+ $unit_test::mm = 8.200e-03" \
        "+ $unit_test::mm = 8.200e-03\n+ $unit_test::mm = 16.40e-03"]]
    unit_test::failure {dm::unit_study::kit_mismatch {*}[unit_test::kit_files global $path]}
} -match glob -result "*/models_global.spice: $unit_test::mm is set 2 times"

test unit-kit-lib-missing {a missing library fails, naming the file and mismatch_factor} -body {
    set path [file join $unit_test::runs kit none sky130.lib.spice]
    unit_test::failure {dm::unit_study::kit_mismatch {*}[unit_test::kit_files lib $path]}
} -match glob -result {*/kit/none/sky130.lib.spice: not readable (holds mismatch_factor)}

test unit-kit-lib-garbled {a garbled mismatch_factor in section tt_mm fails, naming the file and the parameter} -body {
    set path [unit_test::kit_copy lib {".lib tt_mm\n.param MC_MM_SWITCH=1\n.param MC_PR_SWITCH=0\n.param corner_factor=1\n.param process_mc_factor=1\n.param mismatch_factor=1"
        ".lib tt_mm\n.param MC_MM_SWITCH=1\n.param MC_PR_SWITCH=0\n.param corner_factor=1\n.param process_mc_factor=1\n.param mismatch_factor=one"}]
    unit_test::failure {dm::unit_study::kit_mismatch {*}[unit_test::kit_files lib $path]}
} -match glob -result {*/sky130.lib.spice, section tt_mm: mismatch_factor = 'one' is not a number}

test unit-kit-lib-no-section {a library without section tt_mm fails} -body {
    set path [unit_test::kit_copy lib {".lib tt_mm\n" ".lib tt_xx\n" ".endl tt_mm\n" ".endl tt_xx\n"}]
    unit_test::failure {dm::unit_study::kit_mismatch {*}[unit_test::kit_files lib $path]}
} -match glob -result {*/sky130.lib.spice: no section tt_mm (holds mismatch_factor)}

test unit-kit-fet-missing {a missing model file fails, naming the file and delvto} -body {
    set path [file join $unit_test::runs kit none models_fet.spice]
    unit_test::failure {dm::unit_study::kit_mismatch {*}[unit_test::kit_files fet $path]}
} -match glob -result {*/kit/none/models_fet.spice: not readable (holds delvto of sky130_fd_pr__nfet_g5v0d10v5)}

test unit-kit-fet-garbled {a delvto without the mismatch term fails, naming the file and delvto} -body {
    set path [unit_test::kit_copy fet [list "+$unit_test::mm*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)\}" "\}"]]
    unit_test::failure {dm::unit_study::kit_mismatch {*}[unit_test::kit_files fet $path]}
} -match glob -result "*/models_fet.spice: delvto of sky130_fd_pr__nfet_g5v0d10v5 does not hold the term $unit_test::mm*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,a,n)/sqrt(l*w*mult) once"

# the study on a copy of sizing/ and benches/ in build/run/tests/unit-study/NAME, with PATCH applied
proc unit_test::tree {name {patch ""}} {
    variable root
    variable runs
    set dir [file join $runs $name]
    file delete -force $dir
    file mkdir $dir
    file copy [file join $root sizing] [file join $root benches] $dir
    if {$patch ne ""} {exec patch -s -p1 -d $dir -i [file join $root tests faults $patch]}
    return $dir
}

# tclsh on the copy's driver; returns {exit-code stdout stderr}
proc unit_test::study {dir args} {
    set rc 0
    set failed [catch {exec tclsh [file join $dir sizing unit_study.tcl] {*}$args \
        > [file join $dir study.out] 2> [file join $dir study.err]} msg opts]
    if {$failed} {
        set code [dict get $opts -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {error "the study did not run: $msg"}
        set rc [lindex $code 2]
    }
    return [list $rc [slurp [file join $dir study.out]] [slurp [file join $dir study.err]]]
}

test unit-study-kit-missing {the study given a missing kit file stops before any run, naming the file and parameter} -body {
    set dir [unit_test::tree kit_missing]
    lassign [unit_test::study $dir -points w4_l4 -samples 100 -jobs 2 -kit_global [file join $dir none.spice]] \
        rc out err
    list $rc [string trim $err] [file exists [file join $dir build run unit-study]]
} -match glob -result "1 {unit_study: FAIL: */kit_missing/none.spice: not readable (holds $unit_test::mm)} 0"

test unit-study-kit-garbled {the study given a garbled kit file stops before any run, naming the file and parameter} -body {
    set dir [unit_test::tree kit_garbled]
    set path [unit_test::kit_copy global [list "$unit_test::mm = 8.200e-03" "$unit_test::mm = ;"]]
    lassign [unit_test::study $dir -points w4_l4 -samples 100 -jobs 2 -kit_global $path] rc out err
    list $rc [string trim $err] [file exists [file join $dir build run unit-study]]
} -match glob -result "1 {unit_study: FAIL: */models_global.spice: $unit_test::mm = '' is not a number} 0"

# Monte Carlo runs on the kit

# one unit_mc run of 3 samples at section tt, 4 units of 4/4 um at gate voltage VG
proc unit_test::mc_tt {name vg} {
    variable runs
    set dm::unit_study::out [file join $runs mc]
    dm::unit_study::mc_job $name w4_l4 4 $vg 1001 3 tt
}

# At 0.93698 V and 0.93734 V each sink of the tt section carries 4.99 uA and 5.01 uA, either side of the
# deck's 5 uA dead limit. The test reads the currents back.
test unit-mc-deck-dead {4.99 uA sinks: dead lines, no dii_pct and no summary, and the driver fails} -body {
    dm::unit_study::run_all [list [unit_test::mc_tt mc_dead 0.93698] [unit_test::mc_tt mc_alive 0.93734]]
    lassign [dm::unit_study::parse mc_dead dii_dead] pairs notes
    set keys [lsort -unique [lmap p $pairs {lindex $p 0}]]
    set ia [lmap p $pairs {if {[lindex $p 0] ne "ia_ua"} continue; format %.2f [lindex $p 1]}]
    list $keys $ia [lmap n $notes {lindex $n 1}] [unit_test::failure {dm::unit_study::mc_result mc_dead 3 1001}]
} -result {{ia_ua ib_ua sample seed} {4.99 4.99 4.99} {{sample 0: IA or IB under 5 uA; no dii_pct} {sample 1: IA or IB under 5 uA; no dii_pct} {sample 2: IA or IB under 5 uA; no dii_pct} {3 of 3 samples dead; no dii_sigma_pct}} {mc_dead: 4 dead line(s), the first: dii_dead: sample 0: IA or IB under 5 uA; no dii_pct}}

test unit-mc-deck-alive {5.01 uA sinks: every figure, no dead line} -body {
    lassign [dm::unit_study::parse mc_alive dii_dead] pairs notes
    set ia [lmap p $pairs {if {[lindex $p 0] ne "ia_ua"} continue; format %.2f [lindex $p 1]}]
    lassign [dm::figures::records $pairs sample $dm::unit_study::mc_keys samples $dm::unit_study::mc_sum_keys] \
        recs sum
    list $ia [llength $notes] [llength $recs] [dict get $sum dii_sigma_pct]
} -result {{5.01 5.01 5.01} 0 3 0.000000000e+00}

test unit-op-deck-dead {an nfet whose drain is open stops the op sweep} -setup {
    set dir [unit_test::tree op_dead]
    set deck [file join $dir benches unit_op.sp]
    unit_test::spit $deck [string map {"Vnd nd 0 1.5" "Vnd nd_open 0 1.5"} [unit_test::slurp $deck]]
    set saved [list $dm::unit_study::root $dm::unit_study::n_last]
    set dm::unit_study::root $dir
    set dm::unit_study::n_last 2
    set dm::unit_study::out [file join $dir build run unit-study]
} -body {
    unit_test::failure {dm::unit_study::op_phase w4_l4}
} -cleanup {
    lassign $saved dm::unit_study::root dm::unit_study::n_last
} -result {op_w4_l4: ngspice wrote to stderr: Error: argument out of range for divide}

# The Pelgrom check runs at 200 samples, where sigma's relative standard error is 1 / sqrt(2 (N - 1)) = 5.0 %.
# The clean deck's ratio to the kit's figure is about 1.01 (1.009 against the run's own sigma(dVth) in the
# 1000-sample study), 2.8 standard errors inside 1.15 and 3.2 inside 0.85, and the doubled mismatch gives about 2.
# At 100 samples the margins would be 2.0 and 2.2 standard errors, too thin to decide. Fixed seeds make each
# run repeat exactly.
test unit-study-pelgrom-clean {the study at w4_l4, 200 samples, passes every check} -body {
    set dir [unit_test::tree pelgrom_clean]
    lassign [unit_test::study $dir -points w4_l4 -samples 200 -jobs 2] rc out err
    set ratio [regexp -inline {check pelgrom_w4_l4 +pass .*: ratio ([0-9.]+) } $out]
    list $rc [regexp -all -line {^check \S+ +FAIL} $out] [expr {[lindex $ratio 1] > 0.95 && [lindex $ratio 1] < 1.05}]
} -result {0 0 1}

test unit-study-pelgrom-doubled {the study on a deck with doubled mismatch fails the Pelgrom check alone} -body {
    set dir [unit_test::tree pelgrom_doubled unit_mc_mismatch_double.patch]
    lassign [unit_test::study $dir -points w4_l4 -samples 200 -jobs 2] rc out err
    set ratio [regexp -inline {check pelgrom_w4_l4 +FAIL .*: ratio ([0-9.]+) } $out]
    set failed [lmap {line name} [regexp -all -inline -line {^check (\S+) +FAIL} $out] {set name}]
    list $rc $failed [expr {[lindex $ratio 1] > 1.9 && [lindex $ratio 1] < 2.1}] [string trim $err]
} -result {1 pelgrom_w4_l4 1 {unit_study: FAIL: 1 check(s) failed}}

cleanupTests
