package require Tcl 8.6
source [file join [file dirname [file normalize [info script]]] figures.tcl]
source [file join [file dirname [file normalize [info script]]] startup_study.tcl]

namespace eval dm::parasitics {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable nets {vss vdd nrs vbn nd2 vcn vbp vcp vb vin string}
    variable corners {tt ss_hot_rlow}
}

interp alias {} dm::parasitics::die {} dm::figures::fail

# The net of an extracted node: the labelled net whose piece it is, "string" for the links inside Rs's strings,
# or the node's own name.
proc dm::parasitics::net_of {node} {
    set n [string tolower $node]
    if {[string match net_* $n]} {return string}
    if {[regexp {^([a-z0-9_]+?)(__|$)} $n -> net]} {return $net}
    return $n
}

# M1's source nodes and Rs's bottom ends with the node at each bottom unit's other end, from the extracted netlist
proc dm::parasitics::nodes {text} {
    set m1 {}
    set bottoms {}
    foreach line [split $text \n] {
        set f [split [regsub -all {\s+} [string trim $line] " "] " "]
        if {[string index [lindex $f 0] 0] ne "X"} continue
        set model [lsearch -inline -glob $f sky130_fd_pr__*]
        if {$model eq "sky130_fd_pr__nfet_g5v0d10v5"} {
            lassign $f - d g s
            if {[net_of $d] eq "vbn" && [net_of $g] eq "vbn"} {lappend m1 $s}
        } elseif {[string match sky130_fd_pr__res_xhigh_po* $model]} {
            lassign $f - a b
            set na [net_of $a]
            set nb [net_of $b]
            if {$na eq "vss" && $nb ne "vss"} {lappend bottoms [list $a $b]}
            if {$nb eq "vss" && $na ne "vss"} {lappend bottoms [list $b $a]}
        }
    }
    if {[llength $m1] != 2} {die "[llength $m1] units of M1 (drain and gate on VBN) in the extracted netlist, 2 due"}
    if {[llength $bottoms] != 3} {die "[llength $bottoms] bottom ends of Rs's strings in the extracted netlist, 3 due"}
    return [list $m1 $bottoms]
}

# The extracted netlist with the wiring resistance of NET set to 0.1 Ohm, which the solver takes more readily than
# a smaller value
proc dm::parasitics::shorted {text net} {
    set out {}
    set n 0
    foreach line [split $text \n] {
        if {[regexp {^(R\S*)\s+(\S+)\s+(\S+)\s+\S+(.*)$} $line -> name a b rest] && [net_of $a] eq $net
                && [net_of $b] eq $net} {
            set line "$name $a $b 0.1$rest"
            incr n
        }
        lappend out $line
    }
    if {$n == 0} {die "no wiring resistor of net $net in the extracted netlist"}
    return [join $out \n]
}

# The extracted netlist with M1's two units' sources raised by VOLTS over their nodes
proc dm::parasitics::raised {text m1 volts} {
    set out {}
    set n 0
    foreach line [split $text \n] {
        set f [split [regsub -all {\s+} [string trim $line] " "] " "]
        if {[string index [lindex $f 0] 0] eq "X" && [lindex $f 3] in $m1 && "sky130_fd_pr__nfet_g5v0d10v5" in $f} {
            set s [lindex $f 3]
            lset f 3 ${s}_raised$n
            set line [join $f " "]
            lappend out $line "Vraise$n ${s}_raised$n $s $volts"
            incr n
            continue
        }
        lappend out $line
    }
    if {$n != [llength $m1]} {die "$n of [llength $m1] units of M1 found to raise"}
    return [join $out \n]
}

# Rs's bottom end: the strings' bottom nodes, each weighted by its string's current, read as the voltage across
# its bottom unit
proc dm::parasitics::bottom {bottoms} {
    if {[llength $bottoms] == 0} {die "no voltages of Rs's bottom"}
    set sum 0.0
    set weights 0.0
    foreach b $bottoms {
        lassign $b bottom other
        set w [expr {$other - $bottom}]
        if {$w <= 0} {die "a string of Rs carries no current from NRS to VSS (bottom $bottom V, next node $other V)"}
        set sum [expr {$sum + $w * $bottom}]
        set weights [expr {$weights + $w}]
    }
    return [expr {$sum / $weights}]
}

# Delta, M1's source above Rs's bottom end, M1's two units' mean against bottom. A positive delta takes that much
# off the drop that Rs must carry, and raises the core's current by 2 delta / (I Rs).
proc dm::parasitics::delta {m1_volts bottoms} {
    if {[llength $m1_volts] == 0 || [llength $bottoms] == 0} {die "no voltages for delta"}
    set m1 [expr {[tcl::mathop::+ {*}$m1_volts] / double([llength $m1_volts])}]
    return [expr {$m1 - [bottom $bottoms]}]
}

proc dm::parasitics::guard {} {
    set out {}
    foreach net {vbn vcn vbp vcp vb vin nrs nd2} {
        lappend terms "(v(xdut.$net) lt -0.3) + (v(xdut.$net) gt v(vdd) + 0.3)"
    }
    set test "let bias_out = [join $terms { + }]"
    return [list $test "if bias_out > 0" "option noopiter gminsteps=0 reltol=1e-5 abstol=1e-14 vntol=1e-10" "op" \
        "option noopiter=0 gminsteps=1 reltol=1e-7 abstol=1e-16 vntol=1e-12" $test "end" {echo "bias_out = $&bias_out"}]
}

proc dm::parasitics::deck {header m1 bottoms netlist} {
    set probes {}
    foreach node $m1 {lappend probes "echo \"m1_source = \$&v(xdut.$node)\""}
    foreach b $bottoms {
        lassign $b bottom other
        lappend probes "echo \"rs_bottom = \$&v(xdut.$bottom)\"" "echo \"rs_next = \$&v(xdut.$other)\""
    }
    return [join [list "parasitics: the extracted bmref at Vout = 1.5 V, from the dc bench's nodeset" {*}$header \
        ".include $netlist" \
        "Xdut vdd 0 iout1 iout2 iout3 iout4 0 bmref" "Vdd vdd 0 {vdd}" \
        "Vo1 iout1 0 1.5" "Vo2 iout2 0 1.5" "Vo3 iout3 0 1.5" "Vo4 iout4 0 1.5" \
        ".nodeset v(xdut.vbn)=1.1 v(xdut.vcn)=1.9 v(xdut.vbp)={vdd-1.4} v(xdut.vcp)={vdd-1.8} v(xdut.vb)=1.25 v(xdut.vin)=1.0" \
        ".control" "option reltol=1e-7 abstol=1e-16 vntol=1e-12" "op" {*}[guard] \
        "let i1 = abs(i(vo1)) * 1e6" "let i2 = abs(i(vo2)) * 1e6" "let i3 = abs(i(vo3)) * 1e6" "let i4 = abs(i(vo4)) * 1e6" \
        {echo "iout1_ua = $&i1"} {echo "iout2_ua = $&i2"} {echo "iout3_ua = $&i3"} {echo "iout4_ua = $&i4"} \
        {echo "nrs = $&v(xdut.nrs)"} {*}$probes ".endc" ".end"] \n]
}

# one operating point: its figures as a dict, M1's source and Rs's bottom voltages as lists
proc dm::parasitics::point {dir header netlist m1 bottoms} {
    file mkdir [file dirname $dir]
    set path $dir.bmref.spice
    set f [open $path w]
    puts $f $netlist
    close $f
    set rc [dm::figures::ngspice $dir run.sp [deck $header $m1 $bottoms [file tail $path]] [list $path]]
    set quiet {{^$} {^Note: } {^option SCALE: } {^Doing analysis} {^Using SPARSE} {^Circuit: } {^No\. of Data Rows} {^\s*$} {^Warning: }
        {^Total } {^\s*Reference value} {^binary raw file}}
    set figures [dict get [dm::figures::run_output $dir $rc $quiet {} [list {^Warning: } {*}$dm::figures::solver_notes]] figures]
    if {[catch {read_point $figures [llength $m1] [llength $bottoms]} msg]} {die "$dir: $msg"}
    return $msg
}

# the figures of one point: the four currents and NRS, then M1's sources and each bottom with its next node
proc dm::parasitics::read_point {figures n_m1 n_bottoms} {
    set out [dict create m1 {} bottoms {}]
    set pending ""
    foreach pair $figures {
        lassign $pair key value
        switch -- $key {
            m1_source {dict lappend out m1 $value}
            rs_bottom {
                if {$pending ne ""} {die "rs_bottom twice without its rs_next"}
                set pending $value
            }
            rs_next {
                if {$pending eq ""} {die "rs_next before its rs_bottom"}
                dict lappend out bottoms [list $pending $value]
                set pending ""
            }
            bias_out {
                if {$value != 0} {die "a false solution: $value labelled bias nets outside VSS - 0.3 V to VDD + 0.3 V after source stepping"}
                dict set out $key $value
            }
            iout1_ua - iout2_ua - iout3_ua - iout4_ua - nrs {
                if {[dict exists $out $key]} {die "figure $key printed twice"}
                dict set out $key $value
            }
            default {die "unexpected figure $key"}
        }
    }
    foreach key {bias_out iout1_ua iout2_ua iout3_ua iout4_ua nrs} {
        if {![dict exists $out $key]} {die "no figure $key"}
    }
    foreach key {iout1_ua iout2_ua iout3_ua iout4_ua} {
        if {[dict get $out $key] < 1} {die "a dead output: $key [dict get $out $key]"}
    }
    if {[llength [dict get $out m1]] != $n_m1 || [llength [dict get $out bottoms]] != $n_bottoms || $pending ne ""} {
        die "[llength [dict get $out m1]] M1 sources and [llength [dict get $out bottoms]] Rs bottoms printed, $n_m1 and $n_bottoms due"
    }
    return $out
}

proc dm::parasitics::main {argv} {
    variable root
    variable nets
    variable corners
    set netlist [file join $root build extracted bmref.spice]
    if {[llength $argv]} {set netlist [lindex $argv 0]}
    set text [dm::figures::slurp $netlist "the extracted block: signoff extract signoff/bmref.toml"]
    lassign [nodes $text] m1 bottoms
    set kit [file join [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}] sky130A libs.tech combined]
    set table [dm::startup_study::corners [file join $root signoff bmref.limits.toml]]
    set out [file join $root build run parasitics]
    file mkdir $out
    set lines {}
    foreach corner $corners {
        set p [point [file join $out $corner] [dm::startup_study::header $table $corner $kit] $text $m1 $bottoms]
        set d [delta [dict get $p m1] [dict get $p bottoms]]
        set irs [expr {[dict get $p nrs] - [bottom [dict get $p bottoms]]}]
        lappend lines [format "%-12s iout %s uA  delta %.2f uV  I*Rs %.2f mV  row 1 moves %+.3f %%" $corner \
            [join [lmap k {iout1_ua iout2_ua iout3_ua iout4_ua} {format %.4f [dict get $p $k]}] " "] \
            [expr {$d * 1e6}] [expr {$irs * 1e3}] [expr {200.0 * $d / $irs}]]
        puts [lindex $lines end]
        if {$corner eq "tt"} {
            set base [dict get $p iout1_ua]
            set base_irs $irs
        }
    }
    set p [point [file join $out tt_raised] [dm::startup_study::header $table tt $kit] [raised $text $m1 1e-3] $m1 $bottoms]
    lappend lines [format "tt, M1's source raised by 1 mV: IOUT1 %.4f uA, %+.3f %% against the extracted block, %+.3f %% by 2 delta / (I Rs)" \
        [dict get $p iout1_ua] [expr {100.0 * ([dict get $p iout1_ua] / $base - 1)}] [expr {200.0 * 1e-3 / $base_irs}]]
    puts [lindex $lines end]
    foreach net $nets {
        set p [point [file join $out tt_$net] [dm::startup_study::header $table tt $kit] [shorted $text $net] $m1 $bottoms]
        lappend lines [format "tt, %-6s wiring at 0.1 Ohm: IOUT1 %.4f uA, %+.3f %% against the extracted block" $net \
            [dict get $p iout1_ua] [expr {100.0 * ([dict get $p iout1_ua] / $base - 1)}]]
        puts [lindex $lines end]
    }
    set f [open [file join $out summary.txt] w]
    puts $f [join $lines \n]
    close $f
    puts "parasitics: wrote $out/summary.txt"
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {dm::parasitics::main $::argv} msg opts]} {
        if {[dict get $opts -errorcode] ne {DM FAIL}} {return -options $opts $msg}
        puts stderr "parasitics: FAIL: $msg"
        exit 1
    }
}
