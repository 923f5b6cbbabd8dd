package require Tcl 8.6
package require csv

source [file join [file dirname [file normalize [info script]]] unit_study.tcl]

namespace eval dm::diffpair_hand {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable out [file join $root build run diffpair-hand]
    variable cell dm_diffpair_n_2x2_cc_r2_d1
    variable device sky130_fd_pr__nfet_g5v0d10v5
    variable tail_ua 10.0
    variable samples 200
    # simulated / hand, inclusive
    variable limits {gm {0.75 1.25} sigma {0.85 1.15}}
    # signoff rows: figure, row, where, unit
    variable rows [list gm {diffpair_gm tt uS} sigma [list diffpair_vos "tt, sigma of $samples samples" mV]]
    variable header {row where value unit netlist}
    variable op_keys {idp_ua idn_ua vs_v
        inp_id_ua inp_vgs_v inp_vds_v inp_vsb_v inp_vth_v inp_vov_v inp_vdsat_v inp_gm_us
        inn_id_ua inn_vgs_v inn_vds_v inn_vsb_v inn_vth_v inn_vov_v inn_vdsat_v inn_gm_us}
    # ngspice lines that carry no figure; any other line fails the run
    variable quiet {
        {^$}
        {^option SCALE: Scale is set to 1e-06 for instance and model parameters$}
        {^ ?Reference value : +[-+0-9.e]+$}
        {^Circuit: diffpair_hand: }
        {^No\. of Data Rows : 1$}
        {^Note: Compatibility modes selected: hs a$}
        {^Note: Simulation executed from \.control section *$}
        {^Using SPARSE 1\.3 as Direct Linear Solver$}
        {^Doing analysis at TEMP = 27\.000000 and TNOM = 27\.000000$}
    }
    variable checks {}
    variable failures 0
}

interp alias {} dm::diffpair_hand::die {} dm::figures::fail

interp alias {} dm::diffpair_hand::slurp {} dm::figures::slurp

interp alias {} dm::diffpair_hand::check {} dm::figures::check dm::diffpair_hand 18

# input units of the schematic view: role -> {units area first}
proc dm::diffpair_hand::view_units {path} {
    variable cell
    variable device
    set lines [split [slurp $path "schematic view of $cell"] \n]
    set body [dm::unit_study::block $lines "^\\.subckt $cell INP INN DP DN S B\\s*\$" "^\\.ends"]
    if {![llength $body]} {die "$path: no .subckt $cell INP INN DP DN S B ... .ends"}
    set roles [dict create]
    set num $dm::figures::number
    foreach line $body {
        if {[string match {\**} $line] || [string trim $line] eq ""} continue
        if {![regexp "^(XU\[0-9\]+) (\\S+) (\\S+) S B $device w=($num) l=($num)\$" $line -> unit d g w - - l]} {
            die "$path: unit line not in the form 'XUn D G S B $device w=W l=L': $line"
        }
        if {![dict exists {INP DP INN DN} $g] || [dict get {INP DP INN DN} $g] ne $d} {
            die "$path: $unit has gate $g and drain $d; an input unit is INP to DP or INN to DN"
        }
        set role [string tolower $g]
        if {![dict exists $roles $role]} {
            dict set roles $role [dict create units 0 area 0.0 first [string tolower $unit]]
        }
        dict set roles $role units [expr {[dict get $roles $role units] + 1}]
        dict set roles $role area [expr {[dict get $roles $role area] + $w * $l}]
    }
    foreach role {inp inn} {
        if {![dict exists $roles $role]} {die "$path: no $role unit"}
    }
    set a [dict get $roles inp area]
    set b [dict get $roles inn area]
    if {abs($a - $b) > 1e-9 * $a} {die "$path: gate areas differ, INP $a um2 and INN $b um2"}
    return $roles
}

# the hand deck with its .include set to VIEW and its units to FIRST
proc dm::diffpair_hand::deck_text {deck view roles} {
    variable cell
    set lines [split [slurp $deck "hand deck"] \n]
    set hits [lsearch -all -regexp $lines "^\\.include \\S+/$cell\\.spice\$"]
    if {[llength $hits] != 1} {die "$deck: [llength $hits] .include lines of $cell.spice, 1 due"}
    lset lines [lindex $hits 0] ".include $view"
    set hits [lsearch -all -regexp $lines {^set units = \( \S+ \S+ \)$}]
    if {[llength $hits] != 1} {die "$deck: [llength $hits] 'set units = ( inp inn )' lines, 1 due"}
    lset lines [lindex $hits 0] "set units = ( [dict get $roles inp first] [dict get $roles inn first] )"
    return [join $lines \n]
}

# run the hand deck in OUT/op; returns its figures
proc dm::diffpair_hand::operating_point {deck view roles} {
    variable out
    set dir [file join $out op]
    set rc [dm::figures::ngspice $dir diffpair_hand.sp [deck_text $deck $view $roles]]
    return [op_result $dir $rc]
}

# figures of the hand deck's run in DIR, which exited with RC
proc dm::diffpair_hand::op_result {dir rc} {
    variable quiet
    variable op_keys
    # the deck's role check quits with exit code 1, so its line is looked for first
    set log [file join $dir stdout.log]
    if {[file readable $log]} {
        foreach line [split [slurp $log "hand deck output"] \n] {
            if {[string match "role_error: *" $line]} {die "op: $line"}
        }
    }
    if {[catch {dm::figures::run_output $dir $rc $quiet role_error} res]} {die "op: $res"}
    if {[llength [dict get $res notes]]} {
        lassign [lindex [dict get $res notes] 0] key words
        die "op: $key: $words"
    }
    if {[catch {dm::figures::single [dict get $res figures] $op_keys} figs]} {die "op: $figs"}
    return $figs
}

# The rows of signoff's values.csv for this cell's two figures: name -> value. Every line must be a row of five
# fields; the two rows must each stand once, with their unit, from the extracted netlist.
proc dm::diffpair_hand::signoff_values {path} {
    variable rows
    variable header
    set lines [split [string trimright [slurp $path "signoff figures"] \n] \n]
    if {[csv::split [lindex $lines 0]] ne $header} {die "$path: header is not '[join $header ,]'"}
    set found [dict create]
    set n 1
    foreach line [lrange $lines 1 end] {
        incr n
        if {![csv::iscomplete $line] || [llength [set fields [csv::split $line]]] != 5} {
            die "$path: line $n is not a row of five fields: $line"
        }
        lassign $fields row where value unit netlist
        dict for {key spec} $rows {
            lassign $spec want_row want_where want_unit
            if {$row ne $want_row} continue
            # gm stands at every corner and only tt is compared; the offset has one figure, of the samples due
            if {$where ne $want_where} {
                if {$key eq "sigma"} {die "$path: line $n: $row at '$where', '$want_where' due"}
                continue
            }
            if {[dict exists $found $key]} {die "$path: line $n: $row at '$where' stands twice"}
            if {$unit ne $want_unit} {die "$path: line $n: $row in '$unit', '$want_unit' due"}
            if {$netlist ne "layout"} {die "$path: line $n: $row from the '$netlist' netlist, 'layout' due"}
            if {![regexp "^$dm::figures::number\$" $value]} {die "$path: line $n: $row value '$value' is not a number"}
            dict set found $key $value
        }
    }
    dict for {key spec} $rows {
        if {![dict exists $found $key]} {die "$path: no row [lindex $spec 0] at '[lindex $spec 1]'"}
    }
    return $found
}

# simulated against hand: {ratio ok}
proc dm::diffpair_hand::ratio {key sim hand} {
    variable limits
    lassign [dict get $limits $key] lo hi
    if {!($hand > 0) || !($sim > 0)} {return [list 0.0 0]}
    set r [expr {$sim / $hand}]
    return [list $r [expr {$r >= $lo && $r <= $hi}]]
}

# hand figures from the operating point, the view and the kit
proc dm::diffpair_hand::hand {op roles kit} {
    variable tail_ua
    foreach side {idp_ua idn_ua} {
        set i [dict get $op $side]
        if {abs($i - $tail_ua / 2) > 1e-3 * $tail_ua} {die "op: $side = $i uA, not half the tail's $tail_ua uA"}
    }
    foreach role {inp inn} side {idp_ua idn_ua} {
        set units [dict get $roles $role units]
        set sum [expr {$units * [dict get $op ${role}_id_ua]}]
        set i [dict get $op $side]
        if {abs($sum - $i) > 1e-3 * $i} {
            die "op: $units units of $role at [dict get $op ${role}_id_ua] uA make $sum uA, not $side = $i uA"
        }
    }
    set id [expr {([dict get $op idp_ua] + [dict get $op idn_ua]) / 2.0}]
    set vov [expr {([dict get $op inp_vov_v] + [dict get $op inn_vov_v]) / 2.0}]
    if {!($vov > 0)} {die "op: Vov = $vov V; the hand gm needs Vov > 0"}
    set area [dict get $roles inp area]
    return [dict create id_ua $id vov_v $vov gm_us [expr {2.0 * $id / $vov}] area_um2 $area \
        avt_mvum [dm::unit_study::kit_avt $kit] sigma_mv [expr {[dm::unit_study::kit_avt $kit] / sqrt($area)}]]
}

proc dm::diffpair_hand::options {argv} {
    variable root
    variable cell
    set kit [file join $::env(PDK_ROOT) sky130A libs.tech combined]
    set o [dict create -values [file join $root build signoff primitives spec values.csv] \
        -view [file join $root build views spice $cell.spice] -deck [file join $root benches diffpair_hand.sp] \
        -kit_lib [file join $kit sky130.lib.spice] -kit_global [file join $kit continuous models_global.spice] \
        -kit_fet [file join $kit continuous models_fet.spice]]
    if {[llength $argv] % 2} {die "option [lindex $argv end] has no value"}
    foreach {opt val} $argv {
        if {![dict exists $o $opt]} {die "unknown option $opt (options: [dict keys $o], each with a FILE)"}
        dict set o $opt [file normalize $val]
    }
    return $o
}

proc dm::diffpair_hand::main {argv} {
    variable root
    variable out
    variable device
    variable failures
    variable checks
    variable limits
    if {![info exists ::env(PDK_ROOT)]} {die "PDK_ROOT is not set"}
    set o [options $argv]
    set kit [dm::unit_study::kit_mismatch [dict get $o -kit_lib] [dict get $o -kit_global] [dict get $o -kit_fet] \
        $device]
    set roles [view_units [dict get $o -view]]
    set sim [signoff_values [dict get $o -values]]
    file mkdir $out
    set op [operating_point [dict get $o -deck] [dict get $o -view] $roles]
    set h [hand $op $roles $kit]

    puts [format "op    Id %.4f uA a side, Vov %.4f V (Vgs %.4f V, Vth %.4f V, Vsb %.4f V)" [dict get $h id_ua] \
        [dict get $h vov_v] [dict get $op inp_vgs_v] [dict get $op inp_vth_v] [dict get $op inp_vsb_v]]
    puts [format "kit   %s: sw_mm_vth0 %g V um, mismatch_factor %g, MC_MM_SWITCH %g, AGAUSS sigma %g: AVT %.4f mV um" \
        $device [dict get $kit sw_mm_vth0] [dict get $kit mismatch_factor] [dict get $kit MC_MM_SWITCH] \
        [dict get $kit agauss_sigma] [dict get $h avt_mvum]]
    set results {}
    foreach {key figure unit} {gm gm_us uS sigma sigma_mv mV} {
        lassign [dict get $limits $key] lo hi
        set s [dict get $sim $key]
        set hv [dict get $h $figure]
        lassign [ratio $key $s $hv] r ok
        check $key $ok [format "simulated %.4f %s, hand %.4f %s: ratio %.4f (limit %.2f to %.2f)" $s $unit $hv $unit \
            $r $lo $hi]
        lappend results [list $key $s $hv $r $lo $hi [expr {$ok ? "pass" : "FAIL"}]]
    }
    set f [open [file join $out results.csv] w]
    puts $f [csv::join {figure simulated hand ratio min max result}]
    foreach r $results {puts $f [csv::join $r]}
    close $f
    set f [open [file join $out summary.txt] w]
    puts $f "command: tclsh sizing/diffpair_hand.tcl $argv"
    if {![catch {exec git -C $root rev-parse --short HEAD} head]} {
        set dirty [expr {[catch {exec git -C $root status --porcelain --untracked-files=no} st] || $st ne ""}]
        puts $f "commit: $head[expr {$dirty ? " with uncommitted changes" : ""}]"
    }
    dict for {opt path} $o {puts $f "$opt: $path"}
    puts $f [format "hand: Id %.6g uA, Vov %.6g V, gm %.6g uS; gate area %.6g um2 a side, AVT %.6g mV um, sigma %.6g mV" \
        [dict get $h id_ua] [dict get $h vov_v] [dict get $h gm_us] [dict get $h area_um2] [dict get $h avt_mvum] \
        [dict get $h sigma_mv]]
    foreach c $checks {puts $f "check [join $c { }]"}
    close $f
    puts [format "diffpair_hand: wrote %s/results.csv; %d check(s) failed" $out $failures]
    if {$failures} {die "$failures check(s) failed"}
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {dm::diffpair_hand::main $::argv} msg opts]} {
        if {[dict get $opts -errorcode] ne {DM FAIL}} {return -options $opts $msg}
        puts stderr "diffpair_hand: FAIL: $msg"
        exit 1
    }
}
