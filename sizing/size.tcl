package require Tcl 8.6

source [file join [file dirname [file normalize [info script]]] unit_study.tcl]

namespace eval dm::size {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable out [file join $root build run size]
    variable i_ua 10.0
    variable k 4
    # the documents' example: Vov1 = 0.30 V for the diode device
    variable vov1 0.30
    variable margin_min 0.050
    # row 4's lowest output voltage, held at the span of currents over the corners (architecture: 3.1 times)
    variable swing_v 0.7
    variable span 3.0
    variable vout 1.5
    variable vdd_low 3.0
    variable sigma_max_pct 1.5
    # a 200-sample sigma carries 1/sqrt(2 * 199) = 5 % standard error; the estimate keeps three of them
    variable sigma_allow 1.15
    # simulated over kit estimate at w4_l4 in doc/unit-study.md
    variable sigma_sim_over_kit 1.032
    variable compare_tol 0.10
    variable n_last 8
    # resistor array cases and the value of each resistor in units (p/s as s / p)
    variable arrays {
        dm_resarray_1s2x1s2_cc_r2_d1 {2 2}
        dm_resarray_2s2x2s2_id_r1_d2 {1 1}
        dm_resarray_1s1x1s2x1s4_id_r1_d2 {1 2 4}
        dm_resarray_1s2x1s4x1s8_id_r1_d1 {2 4 8}
        dm_resarray_1s2x1s4x1s8_cc_r2_d1 {2 4 8}
        dm_resarray_1s8_id_r1_d1 {8}
        dm_resarray_4s8_cc_r2_d2 {2}
    }
    variable strings {1/2 1/3 1/4 1/5 2/3 2/5 3/4 3/5 4/5 2/2 3/2 4/3 5/3 5/4}
    variable nfet sky130_fd_pr__nfet_g5v0d10v5
    variable pfet sky130_fd_pr__pfet_g5v0d10v5
    variable res sky130_fd_pr__res_xhigh_po_1p41
    variable res_l 7.21
    variable quiet {
        {^$}
        {^option SCALE: Scale is set to 1e-06 for instance and model parameters$}
        {^ ?Reference value : +[-+0-9.e]+$}
        {^Circuit: (unit_op|size_[a-z]+): }
        {^Reset re-loads circuit unit_op: }
        {^No\. of Data Rows : 1$}
        {^Note: Compatibility modes selected: hs a$}
        {^Note: Simulation executed from \.control section *$}
        {^Using SPARSE 1\.3 as Direct Linear Solver$}
        {^Doing analysis at TEMP = 27\.000000 and TNOM = 27\.000000$}
    }
}

proc dm::size::die {msg} {
    return -code error -level 2 -errorcode {DM FAIL} $msg
}

proc dm::size::lib {} {
    return [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
}

# one ngspice run of TEXT in build/run/size/NAME
proc dm::size::run {name text} {
    variable out
    set dm::unit_study::out $out
    set deck $name.sp
    set dir [dm::unit_study::prepare $name $deck $text]
    dm::unit_study::run_all [list [list $name $dir $deck]]
    return [figures $name]
}

# runs of {name text ...}, at most three at once
proc dm::size::run_batch {named} {
    variable out
    set dm::unit_study::out $out
    set joblist {}
    foreach {name text} $named {
        lappend joblist [list $name [dm::unit_study::prepare $name $name.sp $text] $name.sp]
    }
    dm::unit_study::run_all $joblist
}

# figures of run NAME through the shared strict parser
proc dm::size::figures {name} {
    variable quiet
    set dm::unit_study::quiet $quiet
    if {[catch {dm::unit_study::parse $name} res]} {die $res}
    return [lindex $res 0]
}

proc dm::size::single {name pairs keys} {
    if {[catch {dm::figures::single $pairs $keys} res]} {die "$name: $res"}
    return $res
}

proc dm::size::records {name pairs first keys} {
    if {[catch {dm::figures::records $pairs $first $keys} res]} {die "$name: $res"}
    return [lindex $res 0]
}

# unit operating points at 10 uA against n, through benches/unit_op.sp
proc dm::size::units {} {
    variable root
    variable n_last
    set deck [file join $root benches unit_op.sp]
    set text [dm::unit_study::deck_text $deck [dict create w_unit 4 l_unit 4 n_first 1 n_last $n_last]]
    run units $text
    set dm::unit_study::n_last $n_last
    if {[catch {dm::unit_study::op_result units} recs]} {die $recs}
    return $recs
}

proc dm::size::record {recs n} {
    foreach r $recs {
        if {[dict get $r n_units] == $n} {return $r}
    }
    die "no unit record of n = $n"
}

# the diode device: Vov nearest the documents' Vov1
proc dm::size::pick_diode {recs} {
    variable vov1
    return [dict get [dm::unit_study::nearest $recs nfet_vov_v $vov1] n_units]
}

# sigma between two sinks of n units, kit estimate scaled as the unit study measured
proc dm::size::sigma_pct {gmid n avt_mvum} {
    variable sigma_sim_over_kit
    return [expr {$sigma_sim_over_kit * $gmid * $avt_mvum * 1e-3 / sqrt($n * 16.0) * 100.0}]
}

proc dm::size::sigma_ok {sigma} {
    variable sigma_max_pct
    variable sigma_allow
    return [expr {$sigma * $sigma_allow <= $sigma_max_pct}]
}

# the knee of a sink, the output voltage below which its cascode leaves saturation
proc dm::size::knee_ok {knee} {
    variable swing_v
    return [expr {$knee <= $swing_v}]
}

# the fewest sink units whose sigma keeps the allowance and whose knee at SPAN times the current is at or under
# the swing limit (the 1 % point lies about 60 mV under the knee, doc/cascode.md), with the Vb string picked at the nominal current
proc dm::size::pick_sink {recs avt} {
    variable n_last
    variable vout
    variable i_ua
    variable span
    set named {}
    for {set n 2} {$n <= $n_last} {incr n} {
        lappend named sink_n$n [stack_text sink_n$n n $n 0 $vout $i_ua] \
            sink3_n$n [stack_text sink3_n$n n $n 0 $vout [expr {$span * $i_ua}]]
    }
    run_batch $named

    # rising unit counts, so that the first to keep both limits is the fewest
    set candidates [lsort -integer -index 0 [lmap r $recs {list [dict get $r n_units] $r}]]
    foreach candidate $candidates {
        lassign $candidate n r
        if {$n < 2} continue
        set sigma [sigma_pct [dict get $r nfet_gmid_per_v] $n $avt]
        set nominal [stack_result sink_n$n]
        set wide [stack_result sink3_n$n]
        if {[catch {pick_lowest $nominal} pick]} {
            puts [format "sink %d units: sigma %.3f %%, %s" $n $sigma $pick]
            continue
        }
        set at [lsearch -exact [lmap w $wide {dict get $w vb}] [dict get $pick vb]]
        set w [lindex $wide $at]
        set knee [expr {[dict get $w vx_v] + [dict get $w cas_vdsat_v]}]
        puts [format "sink %d units: sigma %.3f %%, Vb %s, knee at %.0f times the current %.4f V" $n $sigma \
            [dict get $pick vb] $span $knee]
        if {[sigma_ok $sigma] && [knee_ok $knee]} {
            return [list $n $sigma $pick $knee]
        }
    }
    die "no sink of up to $n_last units keeps sigma within the allowance and its knee under the swing limit"
}

proc dm::size::header {title} {
    return "$title\n.lib [lib] tt\n.temp 27\n"
}

# M1 of N1 units on I; the source of M2 (N2 units) that carries I, by Newton steps, and its Rs
proc dm::size::core_text {n1 n2} {
    variable nfet
    variable i_ua
    set t [header "size_core: the source voltage of M2 that carries the diode's current, and Rs"]
    append t "
Iref 0 g DC [expr {$i_ua * 1e-6}]
XM1 g g 0 0 $nfet w=4 l=4 m=$n1 mult=$n1
XM2 d2 g s2 0 $nfet w=4 l=4 m=$n2 mult=$n2
Vd2 d2 0 1.0
Vs2 s2 0 0.1
.control
set numdgt=9
let it = 0
let vs = 0.1
while it < 20
  alter vs2 dc = vs
  let vdv = vs + 1.0
  alter vd2 dc = vdv
  op
  let id2 = @m.xm2.m$nfet\[id\]
  let geff = @m.xm2.m$nfet\[gm\] + @m.xm2.m$nfet\[gmbs\] + @m.xm2.m$nfet\[gds\]
  let vs = vs + (id2 - [expr {$i_ua * 1e-6}]) / geff
  let it = it + 1
  if it < 20
    destroy all
  end
end
"
    foreach {dev tag} {xm1 m1 xm2 m2} {
        append t "let ${tag}_id_ua = @m.$dev.m$nfet\[id\] * 1e6
let ${tag}_vth_v = @m.$dev.m$nfet\[vth\]
let ${tag}_vdsat_v = @m.$dev.m$nfet\[vdsat\]
let ${tag}_gmid_per_v = @m.$dev.m$nfet\[gm\] / @m.$dev.m$nfet\[id\]
"
    }
    append t "let m1_vgs_v = v(g)
let m2_vgs_v = v(g) - v(s2)
let m2_vs_v = v(s2)
let rs_kohm = v(s2) / [expr {$i_ua * 1e-6}] / 1e3
"
    foreach key {m1_id_ua m1_vgs_v m1_vth_v m1_vdsat_v m1_gmid_per_v m2_id_ua m2_vgs_v m2_vth_v m2_vdsat_v
        m2_gmid_per_v m2_vs_v rs_kohm} {
        append t "print $key\n"
    }
    append t ".endc\n.end\n"
    return $t
}

proc dm::size::core_keys {} {
    return {m1_id_ua m1_vgs_v m1_vth_v m1_vdsat_v m1_gmid_per_v m2_id_ua m2_vgs_v m2_vth_v m2_vdsat_v
        m2_gmid_per_v m2_vs_v rs_kohm}
}

# Rs from the library's resistor arrays: each case's resistors alone, all in parallel or all in series, in units
proc dm::size::realisations {} {
    variable arrays
    set out {}
    foreach {cell values} $arrays {
        set par 0.0
        set ser 0.0
        set k 0
        foreach v $values {
            incr k
            lappend out [list $cell R$k $v]
            set par [expr {$par + 1.0 / $v}]
            set ser [expr {$ser + $v}]
        }
        if {$k > 1} {
            lappend out [list $cell parallel [expr {1.0 / $par}]] [list $cell series $ser]
        }
    }
    return $out
}

# the realisation nearest RS_UNITS; on equal values the first listed
proc dm::size::pick_string {rs_units} {
    set best {}
    foreach r [realisations] {
        set err [expr {abs([lindex $r 2] - $rs_units)}]
        if {![llength $best] || $err < [lindex $best 0] - 1e-12} {set best [list $err {*}$r]}
    }
    return [lrange $best 1 end]
}

# the current at which the pair with the string NS + 1/Q of kit units holds itself, by secant steps
proc dm::size::predict_text {n1 n2 values how} {
    variable nfet
    variable res
    variable res_l
    variable i_ua
    set t [header "size_predict: the core current of M1, M2 and the chosen Rs string of resistor units"]
    append t "
Iref 0 g DC [expr {$i_ua * 1e-6}]
XM1 g g 0 0 $nfet w=4 l=4 m=$n1 mult=$n1
XM2 d2 g s2 0 $nfet w=4 l=4 m=$n2 mult=$n2
Vd2 d2 0 1.0
"
    # each resistor of S series units; in parallel all span s2 to 0, in series they chain
    set node s2
    set k 0
    foreach v $values {
        incr k
        set end [expr {$how eq "series" && $k < [llength $values] ? "rj$k" : 0}]
        set at $node
        for {set u 1} {$u <= $v} {incr u} {
            set next [expr {$u == $v ? $end : "r${k}_$u"}]
            append t "XR${k}_$u $at $next 0 $res l=$res_l\n"
            set at $next
        }
        if {$how eq "series"} {set node $end}
    }
    append t "Vru ru 0 0.1
XRU ru 0 0 $res l=$res_l
.control
set numdgt=9
let ia = [expr {$i_ua * 1e-6}]
let ib = ia * 1.1
let fa = 0
let fb = 0
let inew = 0
let vdg = 1.1
let it = 0
alter iref dc = ia
alter vd2 dc = vdg
op
let fa = @m.xm2.m$nfet\[id\] - ia
while it < 20
  destroy all
  alter iref dc = ib
  op
  let vdg = v(g)
  alter vd2 dc = vdg
  let fb = @m.xm2.m$nfet\[id\] - ib
  if abs(fb - fa) > 1e-15
    let inew = ib - fb * (ib - ia) / (fb - fa)
  else
    let inew = ib
  end
  let ia = ib
  let fa = fb
  let ib = inew
  let it = it + 1
end
let i_pred_ua = ib * 1e6
let loop_err_na = fb * 1e9
let r_unit_kohm = 0.1 / abs(i(vru)) / 1e3
print i_pred_ua
print loop_err_na
print r_unit_kohm
.endc
.end
"
    return $t
}

# a wide-swing cascode branch of N units per device at I for each Vb string, from S held at VS; OUT at VOUT
proc dm::size::stack_text {name pol n vs vout {i_ua 10.0}} {
    variable nfet
    variable pfet
    variable strings
    set dev [expr {$pol eq "n" ? $nfet : $pfet}]
    set t [header "size_stack: wide-swing cascode branches of $n units at $i_ua uA, one for each Vb string"]
    append t "Vs s 0 $vs\n"
    set k 0
    foreach str $strings {
        lassign [split $str /] p s
        # currents into an n branch, out of a p branch
        set dir [expr {$pol eq "n" ? "0 iin$k" : "iin$k 0"}]
        set dirb [expr {$pol eq "n" ? "0 ib$k" : "ib$k 0"}]
        append t "Iin$k $dir DC [expr {$i_ua * 1e-6}]
Iib$k $dirb DC [expr {$i_ua * 1e-6}]
XRB$k x0$k iin$k s s $dev w=4 l=4 m=$n mult=$n
XRC$k iin$k ib$k x0$k s $dev w=4 l=4 m=$n mult=$n
XOB$k x1$k iin$k s s $dev w=4 l=4 m=$n mult=$n
XOC$k out$k ib$k x1$k s $dev w=4 l=4 m=$n mult=$n
Vout$k out$k 0 $vout
"
        # a start near the working point, where gmin stepping would otherwise write to stderr
        set sign [expr {$pol eq "n" ? 1 : -1}]
        append t [format ".nodeset v(iin%d)=%.3f v(ib%d)=%.3f v(x0%d)=%.3f v(x1%d)=%.3f\n" \
            $k [expr {$vs + $sign * 1.1}] $k [expr {$vs + $sign * 1.7}] $k [expr {$vs + $sign * 0.3}] \
            $k [expr {$vs + $sign * 0.3}]]
        set node ib$k
        for {set u 1} {$u <= $s} {incr u} {
            set next [expr {$u == $s ? "s" : "v${k}_$u"}]
            append t "XV${k}_$u $node ib$k $next s $dev w=4 l=4 m=$p mult=$p\n"
            set node $next
        }
        incr k
    }
    append t ".control\nset numdgt=9\nop\n"
    set k 0
    foreach str $strings {
        append t "let vb_string = $k
let vb_v = abs(v(ib$k) - v(s))
let vx_v = abs(v(x1$k) - v(s))
let bot_vds_v = vx_v
let bot_vdsat_v = abs(@m.xob$k.m$dev\[vdsat\])
let bot_gmid_per_v = @m.xob$k.m$dev\[gm\] / abs(@m.xob$k.m$dev\[id\])
let cas_vds_v = abs(v(out$k) - v(x1$k))
let cas_vdsat_v = abs(@m.xoc$k.m$dev\[vdsat\])
let iout_ua = abs(i(vout$k)) * 1e6
"
        foreach key [stack_keys] {append t "print $key\n"}
        incr k
    }
    append t ".endc\n.end\n"
    return $t
}

proc dm::size::stack_keys {} {
    return {vb_string vb_v vx_v bot_vds_v bot_vdsat_v bot_gmid_per_v cas_vds_v cas_vdsat_v iout_ua}
}

# M2 under its cascode for each Vb string: gate at VG, source at VS, drain of the cascode at VD
proc dm::size::corestack_text {n2 vg vs vd} {
    variable nfet
    variable strings
    variable i_ua
    set t [header "size_corestack: M2 under its cascode, one for each cascode gate string"]
    append t "Vg g 0 $vg\nVs s 0 $vs\n"
    set k 0
    foreach str $strings {
        lassign [split $str /] p s
        append t "Iib$k 0 vc$k DC [expr {$i_ua * 1e-6}]
XM2$k d$k g s 0 $nfet w=4 l=4 m=$n2 mult=$n2
XMC$k top$k vc$k d$k 0 $nfet w=4 l=4 m=$n2 mult=$n2
Vtop$k top$k 0 $vd
"
        set node vc$k
        for {set u 1} {$u <= $s} {incr u} {
            set next [expr {$u == $s ? 0 : "v${k}_$u"}]
            append t "XV${k}_$u $node vc$k $next 0 $nfet w=4 l=4 m=$p mult=$p\n"
            set node $next
        }
        incr k
    }
    append t ".control\nset numdgt=9\nop\n"
    set k 0
    foreach str $strings {
        append t "let vb_string = $k
let vb_v = v(vc$k)
let vx_v = v(d$k)
let bot_vds_v = v(d$k) - v(s)
let bot_vdsat_v = @m.xm2$k.m$nfet\[vdsat\]
let bot_gmid_per_v = @m.xm2$k.m$nfet\[gm\] / @m.xm2$k.m$nfet\[id\]
let cas_vds_v = v(top$k) - v(d$k)
let cas_vdsat_v = @m.xmc$k.m$nfet\[vdsat\]
let iout_ua = abs(i(vtop$k)) * 1e6
"
        foreach key [stack_keys] {append t "print $key\n"}
        incr k
    }
    append t ".endc\n.end\n"
    return $t
}

# stack records of run NAME with their margins
proc dm::size::stack_result {name} {
    variable strings
    set recs [records $name [figures $name] vb_string [stack_keys]]
    if {[llength $recs] != [llength $strings]} {die "$name: [llength $recs] strings, [llength $strings] due"}
    set out {}
    foreach r $recs str $strings {
        dict set r vb $str
        dict set r bot_margin_v [expr {[dict get $r bot_vds_v] - [dict get $r bot_vdsat_v]}]
        dict set r cas_margin_v [expr {[dict get $r cas_vds_v] - [dict get $r cas_vdsat_v]}]
        lassign [split $str /] p s
        dict set r units [expr {$p * $s}]
        lappend out $r
    }
    return $out
}

proc dm::size::margin_ok {margin} {
    variable margin_min
    return [expr {$margin >= $margin_min}]
}

# the string with the least bottom margin that still holds both: the lowest output voltage
proc dm::size::pick_lowest {recs} {
    set best {}
    foreach r $recs {
        if {![margin_ok [dict get $r bot_margin_v]] || ![margin_ok [dict get $r cas_margin_v]]} {continue}
        set m [dict get $r bot_margin_v]
        if {![llength $best] || $m < [dict get $best bot_margin_v] - 1e-9 ||
            (abs($m - [dict get $best bot_margin_v]) <= 1e-9 && [dict get $r units] < [dict get $best units])} {
            set best $r
        }
    }
    if {![llength $best]} {die "no Vb string keeps both devices [margin_text] into saturation"}
    return $best
}

# the string whose smaller margin is largest: the core's two devices share the headroom
proc dm::size::pick_balanced {recs} {
    set best {}
    foreach r $recs {
        set m [expr {min([dict get $r bot_margin_v], [dict get $r cas_margin_v])}]
        if {![margin_ok $m]} {continue}
        if {![llength $best] || $m > [lindex $best 0] + 1e-9 ||
            (abs($m - [lindex $best 0]) <= 1e-9 && [dict get $r units] < [dict get [lindex $best 1] units])} {
            set best [list $m $r]
        }
    }
    if {![llength $best]} {die "no cascode gate string keeps M2 and its cascode [margin_text] into saturation"}
    return [lindex $best 1]
}

proc dm::size::margin_text {} {
    variable margin_min
    return [format "%.0f mV" [expr {$margin_min * 1e3}]]
}

# roles read at the block's operating point: name, instance, drain gate source in the cell, saturated or not
proc dm::size::roles {} {
    return {
        m1 XCORE {D0 D0 S0} 1
        m2 XCORE {D1 D0 S1} 1
        m2_cascode XNCAS {D1 D0 S1} 1
        vcn_diode XNCAS {D0 D0 *} 0
        p_ref_bottom XPCAS {X0 IIN S} 1
        p_ref_cascode XPCAS {IIN IB X0} 1
        p_out1_bottom XPCAS {X1 IIN S} 1
        p_out1_cascode XPCAS {OUT1 IB X1} 1
        p_out2_bottom XPCAS {X2 IIN S} 1
        p_out2_cascode XPCAS {OUT2 IB X2} 1
        p_out3_cascode XPCAS {OUT3 IB X3} 1
        p_out4_cascode XPCAS {OUT4 IB X4} 1
        p_vb_diode XPCAS {IB IB *} 0
        sink_ref_bottom XSINK {X0 IIN S} 1
        sink_ref_cascode XSINK {IIN IB X0} 1
        sink_out1_bottom XSINK {X1 IIN S} 1
        sink_out1_cascode XSINK {OUT1 IB X1} 1
        sink_out5_cascode XSINK {OUT5 IB X5} 1
        sink_vb_diode XSINK {IB IB *} 0
    }
}

# {instance {cell model}} of the block and each cell's units {name d g s model}
proc dm::size::block_cells {root} {
    set path [file join $root block bmref.spice]
    if {![file readable $path]} {die "$path is not readable"}
    set f [open $path r]
    set text [read $f]
    close $f
    set inst [dict create]
    foreach line [split $text \n] {
        if {[regexp {^(X\S+)\s+(.*\S)\s*$} $line -> name rest]} {dict set inst $name [lindex $rest end]}
    }
    set units [dict create]
    dict for {name cell} $inst {
        set view [file join $root views spice $cell.spice]
        if {![file readable $view]} {die "$view is not readable ($name of block/bmref.spice)"}
        set f [open $view r]
        set lines [split [read $f] \n]
        close $f
        set ports {}
        set list {}
        foreach line $lines {
            if {[regexp {^\.subckt (\S+) (.*)$} $line -> sub ports]} {continue}
            if {[regexp {^(XU\d+) (\S+) (\S+) (\S+) \S+ (\S+)} $line -> u d g s model]} {
                lappend list [list $u $d $g $s $model]
            }
        }
        dict set units $name [dict create cell $cell view $view units $list]
    }
    return $units
}

# the first unit of INSTANCE on the nets NETS (a source of * takes any)
proc dm::size::unit_of {units instance nets} {
    if {![dict exists $units $instance]} {die "block/bmref.spice has no instance $instance"}
    lassign $nets d g s
    foreach u [dict get $units $instance units] {
        lassign $u name ud ug us model
        if {$ud eq $d && $ug eq $g && ($s eq "*" || $us eq $s)} {return [list $name $model]}
    }
    die "$instance ([dict get $units $instance cell]) has no unit on drain $d, gate $g, source $s"
}

# the dc bench on the block at tt, with each role's unit read at the same operating point
proc dm::size::block_text {root units} {
    set t "size_block: benches/dc.sp on block/bmref.spice at tt, with one unit of each role\n"
    append t ".lib [lib] tt\n.temp 27\n.param vdd=3.3\n"
    append t ".include [file join $root benches guard.spice]\n.include [file join $root block bmref.spice]\n"
    # two instances of one cell include its view once
    foreach view [lsort -unique [lmap {name u} $units {dict get $u view}]] {append t ".include $view\n"}
    set f [open [file join $root benches dc.sp] r]
    set deck [lrange [split [read $f] \n] 1 end]
    close $f
    set body [join $deck \n]
    set reads ""
    foreach {role instance nets sat} [roles] {
        lassign [unit_of $units $instance $nets] u model
        set m "@m.xdut.[string tolower $instance].[string tolower $u].m$model"
        append reads "let role = 1
let vgs_v = abs($m\[vgs\])
let vth_v = abs($m\[vth\])
let vds_v = abs($m\[vds\])
let vdsat_v = abs($m\[vdsat\])
let gmid_per_v = $m\[gm\] / abs($m\[id\])
let id_ua = abs($m\[id\]) * 1e6
"
        foreach key [role_keys] {append reads "print $key\n"}
    }
    if {![regsub {\n\.endc} $body "\n$reads.endc" body]} {die "benches/dc.sp has no .endc"}
    return "$t$body\n"
}

proc dm::size::role_keys {} {
    return {role vgs_v vth_v vds_v vdsat_v gmid_per_v id_ua}
}

# the dc figures and the role records of run NAME
proc dm::size::block_result {name} {
    set pairs [figures $name]
    set iout {}
    set rest {}
    foreach p $pairs {
        if {[lindex $p 0] eq "iout_ua"} {lappend iout [lindex $p 1]} else {lappend rest $p}
    }
    if {[llength $iout] != 4} {die "$name: [llength $iout] iout_ua figures, 4 due"}
    set recs [records $name $rest role [role_keys]]
    set nroles [expr {[llength [roles]] / 4}]
    if {[llength $recs] != $nroles} {die "$name: [llength $recs] role records, $nroles due"}
    return [list $iout $recs]
}

# predicted against simulated current, both in uA
proc dm::size::compare_ok {pred sim} {
    variable compare_tol
    if {![string is double -strict $pred] || ![string is double -strict $sim] || $sim <= 0} {return 0}
    return [expr {abs($pred - $sim) <= $compare_tol * $sim}]
}

proc dm::size::f {x} {return [format %.4f $x]}

proc dm::size::sizing_text {s} {
    set t "# generated by `tclsh sizing/size.tcl`; do not edit\nnamespace eval ::bmref {}\n"
    dict for {key value} $s {append t [list set ::bmref::$key $value] \n}
    return $t
}

proc dm::size::main {argv} {
    variable root
    variable out
    variable i_ua
    variable k
    variable vout
    variable vdd_low
    if {![info exists ::env(PDK_ROOT)]} {die "PDK_ROOT is not set"}
    if {[llength $argv]} {die "size.tcl takes no arguments"}
    if {![file readable [lib]]} {die "[lib] is not readable"}
    file mkdir $out
    set kitdir [file join $::env(PDK_ROOT) sky130A libs.tech combined]
    set kit [dm::unit_study::kit_mismatch [file join $kitdir sky130.lib.spice] \
        [file join $kitdir continuous models_global.spice] [file join $kitdir continuous models_fet.spice]]
    set avt [dm::unit_study::kit_avt $kit]

    # units
    set recs [units]
    set n1 [pick_diode $recs]
    set n2 [expr {$k * $n1}]
    lassign [pick_sink $recs $avt] n_sink sigma ss knee3
    set n_p $n_sink
    set u1 [record $recs $n1]
    puts [format "core: M1 %d units (Vov %.4f V at %.1f uA), M2 %d units (K = %d)" $n1 \
        [dict get $u1 nfet_vov_v] $i_ua $n2 $k]
    puts [format "sink: %d units, sigma estimate %.3f %%" $n_sink $sigma]

    # Rs
    set core [single core [run core [core_text $n1 $n2]] [core_keys]]
    if {abs([dict get $core m2_id_ua] - $i_ua) > 1e-4 * $i_ua} {die "core: M2 carries [dict get $core m2_id_ua] uA"}
    set rs [dict get $core rs_kohm]
    set pred0 [single predict_unit [run predict_unit [predict_text $n1 $n2 {1} series]] {i_pred_ua loop_err_na r_unit_kohm}]
    set r_unit [dict get $pred0 r_unit_kohm]
    lassign [pick_string [expr {$rs / $r_unit}]] rs_cell how value
    variable arrays
    set values [dict get $arrays $rs_cell]
    if {$how ni {parallel series}} {
        set values [list [lindex $values [expr {[string range $how 1 end] - 1}]]]
    }
    puts [format "rs: %.4f kOhm needed, unit %.4f kOhm: %s, %s, %.4f units" $rs $r_unit $rs_cell $how $value]
    set pred [single predict [run predict [predict_text $n1 $n2 $values [expr {$how eq "series" ? "series" : "parallel"}]]] {i_pred_ua loop_err_na r_unit_kohm}]
    if {abs([dict get $pred loop_err_na]) > 1e-3 * $i_ua * 1e3} {die "predict: the loop is [dict get $pred loop_err_na] nA off"}
    set i_pred [dict get $pred i_pred_ua]

    # the core's cascode, the sinks' and the PMOS mirror's Vb strings
    set up [record $recs $n_p]
    set nb_low [expr {$vdd_low - [dict get $up pfet_vgs_v]}]
    run corestack [corestack_text $n2 [dict get $core m1_vgs_v] [dict get $core m2_vs_v] $nb_low]
    set cs [pick_balanced [stack_result corestack]]
    run pstack [stack_text pstack p $n_p $vdd_low [dict get $cs vb_v]]
    set ps [pick_lowest [stack_result pstack]]
    foreach {role r} [list core_cascode $cs sink $ss pmos $ps] {
        puts [format "%s: Vb string %s, Vb %.4f V; bottom Vds %.4f V, Vdsat %.4f V, margin %.1f mV;\
            cascode Vds %.4f V, Vdsat %.4f V, margin %.1f mV" $role [dict get $r vb] [dict get $r vb_v] \
            [dict get $r bot_vds_v] [dict get $r bot_vdsat_v] [expr {1e3 * [dict get $r bot_margin_v]}] \
            [dict get $r cas_vds_v] [dict get $r cas_vdsat_v] [expr {1e3 * [dict get $r cas_margin_v]}]]
    }

    set s [dict create i_ua $i_ua k $k m1_units $n1 m2_units $n2 rs_kohm_needed [f $rs] r_unit_kohm [f $r_unit] \
        rs_cell $rs_cell rs_join $how rs_units [f $value] pmos_units $n_p pmos_vb [dict get $ps vb] core_cascode_units $n2 \
        core_vcn [dict get $cs vb] sink_units $n_sink sink_vb [dict get $ss vb] sigma_pct [f $sigma] sink_knee3_v [f $knee3] \
        i_pred_ua [f $i_pred]]
    # written under build/ like the views; make views copies it to the committed block/sizing.tcl
    file mkdir [file join $root build block]
    set f [open [file join $root build block sizing.tcl] w]
    puts -nonewline $f [sizing_text $s]
    close $f
    puts [format "predicted current: %.4f uA" $i_pred]

    # the block at tt: the dc bench's figures against the prediction, and each role's margin
    set units [block_cells $root]
    run block [block_text $root $units]
    lassign [block_result block] iout recs
    set failed 0
    foreach i $iout {
        set ok [compare_ok $i_pred $i]
        puts [format "check dc iout %.4f uA against predicted %.4f uA: %+.2f %% %s" $i $i_pred \
            [expr {100.0 * ($i_pred - $i) / $i}] [expr {$ok ? "pass" : "FAIL"}]]
        if {!$ok} {incr failed}
    }
    foreach {role instance nets sat} [roles] r $recs {
        set margin [expr {[dict get $r vds_v] - [dict get $r vdsat_v]}]
        set ok [expr {!$sat || [margin_ok $margin]}]
        puts [format "op %-18s Vgs %.4f Vth %.4f Vds %.4f Vdsat %.4f gm/Id %.3f Id %.4f uA margin %+.1f mV %s%s" \
            $role [dict get $r vgs_v] [dict get $r vth_v] [dict get $r vds_v] [dict get $r vdsat_v] \
            [dict get $r gmid_per_v] [dict get $r id_ua] [expr {1e3 * $margin}] \
            [expr {$margin >= 0 ? "saturation" : "triode"}] [expr {$ok ? "" : " FAIL"}]]
        if {!$ok} {incr failed}
    }
    if {$failed} {die "$failed check(s) failed"}
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {dm::size::main $::argv} msg opts]} {
        if {[dict get $opts -errorcode] ne {DM FAIL}} {return -options $opts $msg}
        puts stderr "size: FAIL: $msg"
        exit 1
    }
}
