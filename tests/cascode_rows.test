package require tcltest 2.5
namespace import -force ::tcltest::*

namespace eval cascode_rows {
    variable root [file normalize [file join [file dirname [info script]] ..]]
}
foreach f {tech/grid.tcl lib/pattern.tcl lib/array.tcl lib/ring.tcl lib/mirror.tcl lib/cascode.tcl} {
    source [file join $cascode_rows::root $f]
}

# A plan's name, its row count and row length, and each device's unit count, after its centroids are proved
# over every device and its rows are checked for D dummies at both ends.
proc cascode_rows::placed {arglist} {
    set p [dm::cascode::plan $arglist]
    set rows [dict get $p rows]
    set d [dict get [dict create {*}$arglist] -dummies]
    foreach row $rows {
        if {[lrange $row 0 $d-1] ne [lrepeat $d D] || [lrange $row end-[expr {$d - 1}] end] ne [lrepeat $d D]} {
            error "row '$row' lacks $d dummies at an end"
        }
    }
    set tokens [lsearch -all -inline -not -exact [concat {*}$rows] D]
    set devices [lsort -integer -unique $tokens]
    dm::pattern::prove $rows [list $devices]
    set counts [lmap k $devices {llength [lsearch -all -exact $tokens $k]}]
    list [dict get $p name] [llength $rows] [llength [lindex $rows 0]] $counts
}

# sets that fill their rows only with the cascodes and the Vb diode
test cascode-rows-2x8-r4 {2:8 with a 1/4 Vb diode fills 4 rows of 6 units: placed and proved} -body {
    cascode_rows::placed {-polarity n -ratio 2:8 -vb 1/4 -order cc -rows 4 -dummies 1}
} -result {dm_cascode_n_2x8_vb1s4_cc_r4_d1 4 8 {2 8 2 8 4}}

test cascode-rows-2x2-r3 {2:2 with a 1/4 Vb diode fills 3 rows of 4 units: placed and proved} -body {
    cascode_rows::placed {-polarity n -ratio 2:2 -vb 1/4 -order cc -rows 3 -dummies 1}
} -result {dm_cascode_n_2x2_vb1s4_cc_r3_d1 3 6 {2 2 2 2 4}}

test cascode-rows-4x5-r3 {five branches of 4 with a 1/5 Vb diode fill 3 rows of 15, the diode on the centre} -body {
    cascode_rows::placed {-polarity p -ratio 4:4:4:4:4 -vb 1/5 -order cc -rows 3 -dummies 2}
} -result {dm_cascode_p_4x4x4x4x4_vb1s5_cc_r3_d2 3 19 {4 4 4 4 4 4 4 4 4 4 5}}

# each refusal just past its rule, with the set on the other side of it
foreach {name arglist words} {
    cc-rows {-ratio 2:8 -vb 1/4 -order cc -rows 1}
        {dm::cascode: -rows 1 with -order cc: a common-centroid array needs at least 2 rows}
    cc-odd-reference {-ratio 1:2 -vb 1/4 -order cc -rows 3}
        {dm::cascode: -ratio '1:2' with -order cc: the reference branch has 1 unit, an odd count, so its bottom and its cascode would both need the one centre site of the array; every branch needs an even unit count}
    cc-odd-output {-ratio 2:2:3 -vb 1/4 -order cc -rows 2}
        {dm::cascode: -ratio '2:2:3' with -order cc: output 2 has 3 units, an odd count, so its bottom and its cascode would both need the one centre site of the array; every branch needs an even unit count}
    cc-odd-vb {-ratio 2:2 -vb 1/5 -order cc -rows 2}
        {dm::cascode: -vb '1/5' with -order cc -rows 2: the Vb diode has 5 units, an odd count, and needs the centre site, which an even row count does not have}
    fill {-ratio 2:8 -vb 1/4 -order cc -rows 5}
        {dm::cascode: -rows 5 with -ratio '2:8' -vb '1/4': the cell places 24 units (the branches 2 + 8 twice, bottom and cascode, and 4 of the Vb diode), which do not fill 5 rows; the unit total must divide by the row count}
    id-divide {-ratio 2:8 -vb 1/4 -order id -rows 4}
        {dm::cascode: -ratio '2:8' with -order id -rows 4: the reference branch has 2 units, which do not divide by 4 rows; interdigitated order puts the same number of units of each device in every row}
    id-odd-row {-ratio 2:2 -vb 1/4 -order id -rows 2}
        {dm::cascode: -ratio '2:2' with -order id -rows 2: the reference branch has 1 unit a row, an odd count, so its bottom and its cascode would both need the one middle site of each mirrored row; every branch needs an even unit count a row}
} {
    test cascode-refuses-$name "refused: $arglist" -body {
        dm::cascode::plan [list -polarity n {*}$arglist -dummies 1]
    } -returnCodes error -result $words
}

foreach {name arglist} {
    cc-rows {-ratio 2:8 -vb 1/4 -order cc -rows 2}
    cc-odd-reference {-ratio 2:2 -vb 1/4 -order cc -rows 3}
    cc-odd-output {-ratio 2:2:4 -vb 1/4 -order cc -rows 2}
    cc-odd-vb {-ratio 4:4:4:4:4 -vb 1/5 -order cc -rows 3}
    fill {-ratio 2:8 -vb 1/4 -order cc -rows 4}
    id-divide {-ratio 8:8 -vb 1/4 -order id -rows 4}
    id-odd-row {-ratio 2:2 -vb 1/4 -order id -rows 1}
} {
    test cascode-accepts-$name "accepted on the other side of the rule: $arglist" -body {
        lindex [cascode_rows::placed [list -polarity n {*}$arglist -dummies 1]] 1
    } -result [dict get [dict create {*}$arglist] -rows]
}

# Over a fixed grid of sets every refusal is one of dm::cascode's own rules, never the engine's on the derived
# pattern, and every accepted set is placed and proved by the plan itself.
test cascode-rows-grid {a grid of 2160 sets: refused by a named rule or placed, and never by the engine} -body {
    set counts [dict create placed 0 refused 0 engine {}]
    foreach ratio {1:2 2:2 2:3 2:8 4:4 3:3 2:2:2 4:4:4:4:4 6:6:6:6:6:6 8:8} {
        foreach vb {1/2 1/3 1/4 1/5 2/2 2/3 3/2 2/4 3/3} {
            foreach order {cc id} {
                foreach rows {1 2 3 4 5 6} {
                    foreach dummies {1 2} {
                        set arglist [list -polarity n -ratio $ratio -vb $vb -order $order -rows $rows -dummies $dummies]
                        if {![catch {dm::cascode::plan $arglist} msg]} {
                            dict incr counts placed
                        } elseif {[string match "dm::cascode: *" $msg]} {
                            dict incr counts refused
                        } else {
                            dict lappend counts engine $arglist
                        }
                    }
                }
            }
        }
    }
    list [dict get $counts placed] [dict get $counts refused] [dict get $counts engine]
} -result {394 1766 {}}

cleanupTests
