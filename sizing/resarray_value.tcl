package require Tcl 8.6

source [file join [file dirname [file normalize [info script]]] figures.tcl]

namespace eval dm::resarray_value {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable out [file join $root build run resarray-value]
    variable limit_pct 5.0
    variable model sky130_fd_pr__res_xhigh_po_1p41
    variable rs_param sw_sky130_fd_pr__res_xhigh_po_rs
    variable section tt
    # the kit's sheet resistance holds at the resistor body's tnom, 25 C (resbody in models_resistors.spice)
    variable temp 25
    variable volts 0.1
    # ngspice lines that carry no figure; any other line fails the run
    variable quiet {
        {^$}
        {^Note: Compatibility modes selected: hs a$}
        {^Circuit: \* dm_resarray_value }
        {^option SCALE: Scale is set to 1e-06 for instance and model parameters$}
        {^Doing analysis at TEMP = 25\.000000 and TNOM = 27\.000000$}
        {^Using SPARSE 1\.3 as Direct Linear Solver$}
        {^ ?Reference value : +[-+0-9.e]+$}
        {^No\. of Data Rows : 1$}
        {^Note: Simulation executed from \.control section *$}
    }
}

interp alias {} dm::resarray_value::die {} dm::figures::fail

interp alias {} dm::resarray_value::slurp {} dm::figures::slurp

# resistors {p s} of a resistor array cell, and its rows and dummies, from the name
proc dm::resarray_value::cell_pattern {cell} {
    if {![regexp {^dm_resarray_([0-9s]+(?:x[0-9s]+)*)_(cc|id)_r([0-9]+)_d([0-9]+)$} $cell -> ratio order rows d]} {
        die "-cell '$cell': not a resistor array cell name (dm_resarray_<p>s<s>x..._<order>_r<rows>_d<dummies>)"
    }
    set res {}
    foreach part [split $ratio x] {
        if {![regexp {^([1-9][0-9]*)s([1-9][0-9]*)$} $part -> p s]} {die "-cell '$cell': resistor '$part' is not <p>s<s>"}
        lappend res [list $p $s]
    }
    return [dict create resistors $res rows $rows dummies $d]
}

# Each line of an extracted netlist is a comment, the cell's .subckt or .ends, a unit of the resistor model, a
# wire resistor or a capacitor; any other line fails. Returns {ports units lengths}.
proc dm::resarray_value::read_netlist {path cell} {
    variable model
    set num $dm::figures::number
    set text [slurp $path "netlist"]
    set ports {}
    set units 0
    set lengths {}
    set inside 0
    set ended 0
    set n 0
    foreach line [split $text \n] {
        incr n
        if {[regexp {^\s*$} $line] || [string index $line 0] eq "*"} { continue }
        if {[regexp "^\\.subckt ${cell}((?: \\S+)+)\$" $line -> list]} {
            if {$inside || $ended} {die "$path: line $n: a second .subckt $cell"}
            set inside 1
            set ports [regexp -all -inline {\S+} $list]
            continue
        }
        if {!$inside} {die "$path: line $n before .subckt $cell: $line"}
        if {$ended} {die "$path: line $n after .ends: $line"}
        if {[regexp "^\\.ends(?: $cell)?\$" $line]} {
            set ended 1
            continue
        }
        if {[regexp "^X\\S+ \\S+ \\S+ \\S+ $model l=($num)\$" $line -> l]} {
            incr units
            lappend lengths $l
            continue
        }
        if {[regexp "^\[RC\]\\S+ \\S+ \\S+ ($num)\$" $line]} { continue }
        die "$path: line $n not parsed: $line"
    }
    if {!$inside} {die "$path: no .subckt $cell"}
    if {!$ended} {die "$path: .subckt $cell has no .ends"}
    return [list $ports $units [lsort -unique $lengths]]
}

# the kit's sheet resistance: PARAM set once, as {value+corner_factor*0.0}
proc dm::resarray_value::kit_rs {path param} {
    set num $dm::figures::number
    set found {}
    foreach line [split [slurp $path "kit parameters"] \n] {
        if {![regexp "^\\.param $param\\M" $line]} { continue }
        if {![regexp "^\\.param $param = \\{($num)\\+corner_factor\\*0\\.0\\}" $line -> v]} {
            die "$path: $param not in the form {value+corner_factor*0.0}: $line"
        }
        lappend found $v
    }
    if {[llength $found] != 1} {die "$path: $param is set [llength $found] times"}
    return [lindex $found 0]
}

# the unit's drawn body {w l} in um: the one xpolyres rectangle of the leaf cell
proc dm::resarray_value::leaf_body {path} {
    set section ""
    set rects {}
    foreach line [split [slurp $path "leaf cell"] \n] {
        if {[regexp {^<< (\S+) >>$} $line -> section]} { continue }
        if {$section eq "xpolyres" && [regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> a b c d]} {
            lappend rects [list $a $b $c $d]
        }
    }
    if {[llength $rects] != 1} {die "$path: [llength $rects] xpolyres rectangles, not one"}
    lassign [lindex $rects 0] a b c d
    set upm [expr {1.0 * $::dm::grid::units_per_um}]
    return [list [expr {($c - $a) / $upm}] [expr {($d - $b) / $upm}]]
}

# the length the kit's extraction adds to a drawn body: l=l+X of MODEL's device line in the Magic tech file
proc dm::resarray_value::kit_l_extra {path model} {
    set text [slurp $path "Magic tech file"]
    set hits [regexp -all -inline "device rsubcircuit $model\\s+\\S+\\s*\\\\\\n\[^\\n\]*\\ml=l\\+(\[0-9.\]+)" $text]
    if {[llength $hits] != 2} {die "$path: no single device line of $model with l=l+X"}
    return [lindex $hits 1]
}

proc dm::resarray_value::deck {cell ports netlist lib} {
    variable section
    variable temp
    variable volts
    set nodes [lmap p $ports {
        expr {[regexp {^R([0-9]+)A$} $p -> k] ? "r${k}a" : 0}
    }]
    set out "* dm_resarray_value $cell: each resistor's value from its extracted netlist\n"
    append out ".lib $lib $section\n.include [file tail $netlist]\n.temp $temp\n"
    append out "X1 [join $nodes { }] $cell\n"
    set ks {}
    foreach p $ports {
        if {[regexp {^R([0-9]+)A$} $p -> k]} {
            append out "V$k r${k}a 0 dc $volts\n"
            lappend ks $k
        }
    }
    append out ".control\nset numdgt=9\nop\n"
    foreach k $ks {
        append out "let r${k}_ohm = $volts / -i(v$k)\nprint r${k}_ohm\n"
    }
    append out ".endc\n.end\n"
    return $out
}

# one ngspice run, one thread, in its own folder
proc dm::resarray_value::simulate {dir cell ports netlist lib} {
    set rc [dm::figures::ngspice $dir deck.sp [deck $cell $ports $netlist $lib] [list $netlist]]
    return [list $dir $rc]
}

# resistor values from a run's logs, one figure per resistor
proc dm::resarray_value::measured {dir rc n} {
    variable quiet
    if {[catch {dm::figures::run_output $dir $rc $quiet} res]} {die $res}
    set keys [lmap k [lseq 1 $n] {string cat r $k _ohm}]
    if {[catch {dm::figures::single [dict get $res figures] $keys} values]} {die "$dir/stdout.log: $values"}
    return [lmap k $keys {dict get $values $k}]
}

proc dm::resarray_value::lseq {a b} {
    set out {}
    for {set i $a} {$i <= $b} {incr i} { lappend out $i }
    return $out
}

# Each resistor's value against its hand value, and each ratio Rk/R1 against the hand ratio. A row fails when
# its error exceeds LIMIT percent either way. Returns {rows worst ok}; a row is {what measured hand err_pct ok}.
proc dm::resarray_value::compare {values hands {limit ""}} {
    variable limit_pct
    if {$limit eq ""} { set limit $limit_pct }
    if {[llength $values] != [llength $hands] || ![llength $values]} {
        die "compare: [llength $values] values against [llength $hands] hand values"
    }
    set rows {}
    set k 0
    foreach v $values h $hands {
        incr k
        foreach x [list $v $h] {
            if {![string is double -strict $x] || $x <= 0} {die "compare: R$k: '$x' is not a positive number"}
        }
        lappend rows [list R$k $v $h]
    }
    set v1 [lindex $values 0]
    set h1 [lindex $hands 0]
    for {set k 2} {$k <= [llength $values]} {incr k} {
        lappend rows [list R$k/R1 [expr {[lindex $values $k-1] / double($v1)}] [expr {[lindex $hands $k-1] / double($h1)}]]
    }
    set out {}
    set worst {}
    set ok 1
    foreach r $rows {
        lassign $r what v h
        set err [expr {100.0 * (double($v) / $h - 1.0)}]
        set pass [expr {abs($err) <= $limit}]
        if {!$pass} { set ok 0 }
        lappend out [list $what $v $h $err $pass]
        if {$worst eq "" || abs($err) > abs([lindex $worst 3])} { set worst [lindex $out end] }
    }
    return [list $out $worst $ok]
}

proc dm::resarray_value::options {argv} {
    variable root
    variable out
    variable limit_pct
    set kit [file join $::env(PDK_ROOT) sky130A libs.tech]
    set o [dict create -cell "" -netlist "" -run "" -limit $limit_pct \
        -kit_lib [file join $kit combined sky130.lib.spice] \
        -kit_params [file join $kit combined continuous parameters_res_nom.spice] \
        -tech [file join $kit magic sky130A.tech] \
        -leaf [file join $root leaf dm_runit.mag]]
    if {[llength $argv] % 2} {die "option [lindex $argv end] has no value"}
    foreach {opt val} $argv {
        if {![dict exists $o $opt]} {die "unknown option $opt (options: [dict keys $o])"}
        dict set o $opt $val
    }
    foreach opt {-cell -netlist} {
        if {[dict get $o $opt] eq ""} {die "$opt is required"}
    }
    if {[dict get $o -run] eq ""} { dict set o -run [file join $out [dict get $o -cell]] }
    if {![string is double -strict [dict get $o -limit]] || [dict get $o -limit] <= 0} {
        die "-limit '[dict get $o -limit]': a percentage above 0"
    }
    return $o
}

proc dm::resarray_value::main {argv} {
    variable rs_param
    variable model
    set o [options $argv]
    set cell [dict get $o -cell]
    set pat [cell_pattern $cell]
    set res [dict get $pat resistors]
    set n [llength $res]
    set rs [kit_rs [dict get $o -kit_params] $rs_param]
    lassign [leaf_body [dict get $o -leaf]] w l_drawn
    set extra [kit_l_extra [dict get $o -tech] $model]
    set l [expr {$l_drawn + $extra}]
    set unit [expr {$rs * $l / $w}]
    puts [format "kit   %s = %g ohm/sq (%s)" $rs_param $rs [dict get $o -kit_params]]
    puts [format "unit  drawn body %g um wide, %g um long (%s); l = %g um (l=l+%g, %s); rs l / w = %.2f ohm" \
        $w $l_drawn [dict get $o -leaf] $l $extra [dict get $o -tech] $unit]

    lassign [read_netlist [dict get $o -netlist] $cell] ports units lengths
    set want [concat {*}[lmap k [lseq 1 $n] {list R${k}A R${k}B}] B]
    if {$ports ne $want} {die "[dict get $o -netlist]: .subckt $cell ports '$ports', not '$want'"}
    set total [expr {2 * [dict get $pat rows] * [dict get $pat dummies]}]
    foreach r $res { incr total [expr {[lindex $r 0] * [lindex $r 1]}] }
    if {$units != $total} {die "[dict get $o -netlist]: $units units of $model, not $total"}
    if {[llength $lengths] != 1 || abs([lindex $lengths 0] - $l) > 1e-6} {
        die "[dict get $o -netlist]: unit lengths '$lengths', not the kit's l = $l um"
    }
    puts "netlist [dict get $o -netlist]: $units units of $model, l = $l um"

    lassign [simulate [dict get $o -run] $cell $ports [dict get $o -netlist] [dict get $o -kit_lib]] dir rc
    puts "run   $dir: ngspice -b deck.sp (one thread), exit $rc"
    set values [measured $dir $rc $n]
    set hands [lmap r $res {expr {$unit * [lindex $r 1] / [lindex $r 0]}}]
    lassign [compare $values $hands [dict get $o -limit]] rows worst ok
    foreach r $rows {
        lassign $r what v h err pass
        set kind [expr {[string match */* $what] ? "ratio" : "value"}]
        set fmt [expr {$kind eq "ratio" ? "%-5s %-6s extracted %.5f hand %.5f error %+.2f %% %s" \
            : "%-5s %-6s extracted %.1f ohm hand %.1f ohm error %+.2f %% %s"}]
        puts [format $fmt $kind $what $v $h $err [expr {$pass ? "pass" : "FAIL"}]]
    }
    puts [format "worst %s %+.2f %% (limit %g %%)" [lindex $worst 0] [lindex $worst 3] [dict get $o -limit]]
    puts "result [expr {$ok ? "PASS" : "FAIL"}]"
    return $ok
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    source [file join $dm::resarray_value::root tech grid.tcl]
    if {[catch {dm::resarray_value::main $::argv} ok opts]} {
        if {[dict get $opts -errorcode] ne {DM FAIL}} {return -options $opts $ok}
        puts stderr "resarray_value: FAIL: $ok"
        exit 1
    }
    exit [expr {$ok ? 0 : 1}]
}
