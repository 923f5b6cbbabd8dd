# tests/pattern.test -- tcltest tests of lib/pattern.tcl.
# Measures: unit counts, dummies, row lengths, symmetry and exact centroids
# of place's output over a matrix of orders, ratios, rows and dummies;
# prove against hand-written skewed rows; one refusal per bad input.
# Run: tclsh tests/all.tcl (or tclsh tests/pattern.test).

package require tcltest 2.5
namespace import -force ::tcltest::*
source [file join [file dirname [file dirname [file normalize [info script]]]] \
    lib pattern.tcl]

namespace eval pattern_test {}

# ------------------------------------------------------------ helpers
# These recompute every property without the library's own procs.

# ROWS -> dict device -> {sumx sumy count}, by direct summation.
proc pattern_test::sums {rows} {
    set out [dict create]
    for {set y 0} {$y < [llength $rows]} {incr y} {
        set row [lindex $rows $y]
        for {set x 0} {$x < [llength $row]} {incr x} {
            set t [lindex $row $x]
            if {$t eq "D"} continue
            if {![dict exists $out $t]} {dict set out $t {0 0 0}}
            lassign [dict get $out $t] sx sy n
            dict set out $t [list [expr {$sx + $x}] [expr {$sy + $y}] \
                [expr {$n + 1}]]
        }
    }
    set sorted [dict create]
    foreach k [lsort -integer [dict keys $out]] {
        dict set sorted $k [dict get $out $k]
    }
    return $sorted
}

# 1 when every pair of devices has equal sumx/count and sumy/count.
proc pattern_test::all_equal {sums} {
    dict for {a va} $sums {
        dict for {b vb} $sums {
            lassign $va xa ya na
            lassign $vb xb yb nb
            if {$xa * $nb != $xb * $na || $ya * $nb != $yb * $na} {
                return 0
            }
        }
    }
    return 1
}

# Option list of one matrix case.
proc pattern_test::args {order ratio rows d} {
    list -ratio $ratio -order $order -dummies $d -rows $rows
}

# Place one matrix case.
proc pattern_test::rows_of {order ratio rows d} {
    dm::pattern::place [dm::pattern::parse [args $order $ratio $rows $d]]
}

# Units per device asked by a ratio text (N or p/s entries).
proc pattern_test::asked {ratio} {
    lmap e [split $ratio :] {expr [string map {/ *} $e]}
}

# 1 when every row starts and ends with exactly D dummies and has none inside.
proc pattern_test::dummies_ok {rows d} {
    foreach row $rows {
        set pad [lrepeat $d D]
        if {[lrange $row 0 [expr {$d - 1}]] ne $pad} {return 0}
        if {[lrange $row end-[expr {$d - 1}] end] ne $pad} {return 0}
        if {"D" in [lrange $row $d end-$d]} {return 0}
    }
    return 1
}

# Lengths of all rows, deduplicated (one value when all rows agree).
proc pattern_test::lengths {rows} {
    lsort -unique [lmap row $rows {llength $row}]
}

# Unit count per device, device 0 first.
proc pattern_test::counts {rows n} {
    set flat [concat {*}$rows]
    set out {}
    for {set k 0} {$k < $n} {incr k} {
        lappend out [llength [lsearch -all -exact $flat $k]]
    }
    return $out
}

# 1 when token (x,y) equals token (C-1-x, R-1-y) everywhere (cc).
proc pattern_test::point_symmetric {rows} {
    set r [llength $rows]
    set c [llength [lindex $rows 0]]
    for {set y 0} {$y < $r} {incr y} {
        for {set x 0} {$x < $c} {incr x} {
            set a [lindex $rows $y $x]
            set b [lindex $rows [expr {$r - 1 - $y}] [expr {$c - 1 - $x}]]
            if {$a ne $b} {return 0}
        }
    }
    return 1
}

# 1 when every row reads the same both ways (id) and all rows hold the
# same count of each device.
proc pattern_test::mirrored {rows n} {
    set first [counts [list [lindex $rows 0]] $n]
    foreach row $rows {
        if {$row ne [lreverse $row]} {return 0}
        if {[counts [list $row] $n] ne $first} {return 0}
    }
    return 1
}

# ------------------------------------------------------------ matrix
# order ratio rows outcome; outcome ok, or the glob of the refusal.
# 1:1, 1:2, 1:4 and 4:1 are legal only where an odd count meets a centre
# site (cc with odd rows and odd row length) or a row middle (id).

set pattern_test::matrix {
    cc 1:1       2 {*devices 0 and 1 have odd unit counts (1 and 1)*}
    cc 1:1       4 {*devices 0 and 1 have odd unit counts (1 and 1)*}
    cc 1:2       2 {*device 0 has an odd unit count (1)*centre site*}
    cc 1:2       4 {*device 0 has an odd unit count (1)*centre site*}
    cc 1:2       3 ok
    cc 2:2       2 ok
    cc 2:2       4 ok
    cc 1:4       2 {*device 0 has an odd unit count (1)*centre site*}
    cc 1:4       4 {*device 0 has an odd unit count (1)*centre site*}
    cc 1:4       5 ok
    cc 4:1       2 {*device 1 has an odd unit count (1)*centre site*}
    cc 4:1       5 ok
    cc 2:8       2 ok
    cc 2:8       4 {*10 units do not fill 4 rows*}
    cc 8:2       2 ok
    cc 8:2       4 {*10 units do not fill 4 rows*}
    cc 2:4:2     2 ok
    cc 2:4:2     4 ok
    cc 4:8:8:8:8 2 ok
    cc 4:8:8:8:8 4 ok
    cc 1/4:1     5 ok
    id 1:1       1 {*one unit of each device per row*cannot share a centroid*}
    id 1:1       2 {*device 0 has 1 units, which do not divide by 2 rows*}
    id 1:2       1 ok
    id 1:2       2 {*3 units do not fill 2 rows*}
    id 2:2       1 ok
    id 2:2       2 {*one unit of each device per row*}
    id 1:4       1 ok
    id 1:4       2 {*5 units do not fill 2 rows*}
    id 4:1       1 ok
    id 4:1       2 {*5 units do not fill 2 rows*}
    id 2:8       1 ok
    id 2:8       2 ok
    id 8:2       1 ok
    id 8:2       2 ok
    id 2:4:2     1 ok
    id 2:4:2     2 {*devices 0 and 2 have odd unit counts per row (1 and 1)*}
    id 4:8:8:8:8 1 ok
    id 4:8:8:8:8 2 ok
    id 1/4:1     1 ok
}

foreach {order ratio rows outcome} $pattern_test::matrix {
    foreach d {1 2} {
        set case $order.[string map {: x / s} $ratio].r$rows.d$d
        set call [list pattern_test::rows_of $order $ratio $rows $d]
        if {$outcome ne "ok"} {
            test place.$case.refused_cannot_share_centroid \
                "$order $ratio in $rows rows is refused" \
                -body $call -returnCodes error -match glob \
                -result "dm::pattern: *$outcome"
            continue
        }
        set n [llength [split $ratio :]]
        test place.$case.every_centroid_equals_partners \
            "exact centroid of every device is the same" -body "
                pattern_test::all_equal \[pattern_test::sums \[$call\]\]
            " -result 1
        test place.$case.library_centroids_match_direct_sums \
            "dm::pattern::centroids agrees with direct summation" -body "
                set r \[$call\]
                expr {\[dm::pattern::centroids \$r\] eq \[pattern_test::sums \$r\]}
            " -result 1
        test place.$case.rows_begin_and_end_with_${d}_dummies \
            "every row starts and ends with exactly $d D" -body "
                pattern_test::dummies_ok \[$call\] $d
            " -result 1
        test place.$case.rows_have_one_length "all rows have one length" \
            -body "llength \[pattern_test::lengths \[$call\]\]" -result 1
        test place.$case.row_count_as_asked "there are $rows rows" \
            -body "llength \[$call\]" -result $rows
        test place.$case.unit_counts_as_asked "units per device as asked" \
            -body "pattern_test::counts \[$call\] $n" \
            -result [pattern_test::asked $ratio]
        test place.$case.same_input_same_output "place is deterministic" \
            -body "expr {\[$call\] eq \[$call\]}" -result 1
        if {$order eq "cc"} {
            test place.$case.point_symmetric "cc token (x,y) = (C-1-x,R-1-y)" \
                -body "pattern_test::point_symmetric \[$call\]" -result 1
        } else {
            test place.$case.rows_mirrored_same_counts \
                "id rows read the same both ways and hold equal counts" \
                -body "pattern_test::mirrored \[$call\] $n" -result 1
        }
    }
}

# ------------------------------------------------------------ examples

test place.cc.2x8.r2.d1.exact_rows "cc 2:8, 2 rows, 1 dummy" -body {
    pattern_test::rows_of cc 2:8 2 1
} -result {{D 1 1 0 1 1 D} {D 1 1 0 1 1 D}}

test place.id.2x4x2.r1.d2.exact_rows "id 2:4:2, 1 row, 2 dummies" -body {
    pattern_test::rows_of id 2:4:2 1 2
} -result {{D D 1 0 2 1 1 2 0 1 D D}}

test place.cc.2x2.r2.d1.is_cross_coupled "cc 2:2 gives A B / B A" -body {
    pattern_test::rows_of cc 2:2 2 1
} -result {{D 0 1 D} {D 1 0 D}}

test place.cc.4x8x8x8x8.r2.device0_not_one_clump \
    "device 0 units are not all adjacent in one row" -body {
    set row [lindex [pattern_test::rows_of cc 4:8:8:8:8 2 1] 0]
    set xs [lsearch -all -exact $row 0]
    expr {[lindex $xs end] - [lindex $xs 0] > [llength $xs] - 1}
} -result 1

test centroids.id.2x4x2.exact_integers "sums and counts in integers" -body {
    dm::pattern::centroids [pattern_test::rows_of id 2:4:2 1 2]
} -result {0 {11 0 2} 1 {22 0 4} 2 {11 0 2}}

test place.calls_prove_with_all_devices_group \
    "place proves the single all-devices group before returning" -setup {
    set ::pattern_test::calls {}
    rename ::dm::pattern::prove ::dm::pattern::prove_real
    proc ::dm::pattern::prove {rows groups} {
        lappend ::pattern_test::calls $groups
        tailcall prove_real $rows $groups
    }
} -body {
    pattern_test::rows_of cc 2:4:2 2 1
    set ::pattern_test::calls
} -cleanup {
    rename ::dm::pattern::prove {}
    rename ::dm::pattern::prove_real ::dm::pattern::prove
} -result {{{0 1 2}}}

test place.planted_skew_in_placer_is_refused_by_prove \
    "a placer that swaps two units is caught before place returns" -setup {
    rename ::dm::pattern::inner_id ::dm::pattern::inner_id_real
    proc ::dm::pattern::inner_id {counts r} {
        return [list {1 0 1 0}]
    }
} -body {
    pattern_test::rows_of id 2:2 1 1
} -cleanup {
    rename ::dm::pattern::inner_id {}
    rename ::dm::pattern::inner_id_real ::dm::pattern::inner_id
} -returnCodes error -match glob -result {dm::pattern: prove: devices 0 and 1 do not share a centroid*}

test place.refuses_hand_built_cc_with_one_row \
    "place checks a hand-built pattern again" -body {
    dm::pattern::place {devices {{par 2 ser 1 units 2} {par 2 ser 1 units 2}}
        order cc dummies 1 rows 1 options {}}
} -returnCodes error -match glob -result {*needs at least 2 rows*}

# ------------------------------------------------------------ prove

test prove.hand_written_id_row_passes "D 0 1 1 0 D shares one centroid" \
    -body {
    dm::pattern::prove {{D 0 1 1 0 D}} {{0 1}}
} -result {0 {5 0 2} 1 {5 0 2}}

test prove.hand_written_cc_rows_pass "0 1 / 1 0 shares one centroid" -body {
    dm::pattern::prove {{D 0 1 D} {D 1 0 D}} {{0 1}}
} -result {0 {3 1 2} 1 {3 1 2}}

test prove.unequal_counts_same_centroid_pass "1 unit at the middle of 4" \
    -body {
    dm::pattern::prove {{D 1 1 0 1 1 D}} {{0 1}}
} -result {0 {3 0 1} 1 {12 0 4}}

test prove.swap_one_unit_offset_device0_larger_first \
    "two swapped units, 1-unit x offset, device 0 larger, group 0 1" -body {
    dm::pattern::prove {{D 1 0 1 0 D}} {{0 1}}
} -returnCodes error -match glob \
    -result {*devices 0 and 1 do not share a centroid: x sum/count 6/2 != 4/2*}

test prove.swap_one_unit_offset_device0_larger_second \
    "two swapped units, 1-unit x offset, device 0 larger, group 1 0" -body {
    dm::pattern::prove {{D 1 0 1 0 D}} {{1 0}}
} -returnCodes error -match glob \
    -result {*devices 1 and 0 do not share a centroid: x sum/count 4/2 != 6/2*}

test prove.swap_one_unit_offset_device1_larger_first \
    "two swapped units, 1-unit x offset, device 1 larger, group 1 0" -body {
    dm::pattern::prove {{D 0 1 0 1 D}} {{1 0}}
} -returnCodes error -match glob \
    -result {*devices 1 and 0 do not share a centroid: x sum/count 6/2 != 4/2*}

test prove.swap_one_unit_offset_device1_larger_second \
    "two swapped units, 1-unit x offset, device 1 larger, group 0 1" -body {
    dm::pattern::prove {{D 0 1 0 1 D}} {{0 1}}
} -returnCodes error -match glob \
    -result {*devices 0 and 1 do not share a centroid: x sum/count 4/2 != 6/2*}

test prove.one_unit_shift_with_unequal_counts_fails \
    "1 unit moved 1 site from the middle of 4" -body {
    dm::pattern::prove {{D 1 0 1 1 1 D}} {{0 1}}
} -returnCodes error -match glob \
    -result {*devices 0 and 1 do not share a centroid: x sum/count 2/1 != 13/4*}

test prove.y_only_offset_fails "equal x centroids, rows 1 unit apart" -body {
    dm::pattern::prove {{D 0 0 D} {D 1 1 D}} {{0 1}}
} -returnCodes error -match glob \
    -result {*devices 0 and 1 do not share a centroid: y sum/count 0/2 != 2/2*}

test prove.skew_in_third_device_fails "3-device group, device 2 off" -body {
    dm::pattern::prove {{D 0 1 D} {D 1 0 D} {D 2 2 D}} {{0 1 2}}
} -returnCodes error -match glob \
    -result {*devices 0 and 2 do not share a centroid: y sum/count 1/2 != 4/2*}

test prove.groups_checked_separately "skew outside a group is ignored" -body {
    dict size [dm::pattern::prove {{D 0 1 D} {D 1 0 D} {D 2 2 D}} {{0 1}}]
} -result 3

test prove.empty_groups_refused "no group proves nothing" -body {
    dm::pattern::prove {{D 0 1 1 0 D}} {}
} -returnCodes error -match glob -result {*no partner group given*}

test prove.group_of_one_refused "a group of 1 proves nothing" -body {
    dm::pattern::prove {{D 0 1 1 0 D}} {{0}}
} -returnCodes error -match glob -result {*fewer than 2 devices*}

test prove.device_twice_in_group_refused "group 0 0 proves nothing" -body {
    dm::pattern::prove {{D 0 1 1 0 D}} {{0 0}}
} -returnCodes error -match glob -result {*names a device twice*}

test prove.absent_device_refused "a device with no unit is not a pass" -body {
    dm::pattern::prove {{D 0 1 1 0 D}} {{0 1 2}}
} -returnCodes error -match glob -result {*device '2'*has no unit in the rows*}

test prove.empty_rows_refused "no rows prove nothing" -body {
    dm::pattern::prove {} {{0 1}}
} -returnCodes error -match glob -result {*no rows given*}

test prove.garbled_token_refused "a token other than index or D" -body {
    dm::pattern::prove {{D 0 x 1 D}} {{0 1}}
} -returnCodes error -match glob \
    -result {*row 0 position 2: token 'x' is neither a device index nor D*}

# ------------------------------------------------------------ parse

test parse.series_ratio_dict "1/4:1 gives one string of 4 and 1 unit" -body {
    dm::pattern::parse {-ratio 1/4:1 -order id -dummies 2}
} -result {devices {{par 1 ser 4 units 4} {par 1 ser 1 units 1}} given 1/4:1 order id dummies 2 rows 1 options {}}

test parse.default_rows_cc_is_2 "cc without -rows has 2 rows" -body {
    dict get [dm::pattern::parse {-ratio 2:2 -order cc -dummies 1}] rows
} -result 2

test parse.default_rows_id_is_1 "id without -rows has 1 row" -body {
    dict get [dm::pattern::parse {-ratio 2:2 -order id -dummies 1}] rows
} -result 1

test parse.allowed_extra_option_kept "-split_source 1 lands in options" \
    -body {
    dict get [dm::pattern::parse \
        {-ratio 2:2 -order cc -dummies 1 -split_source 1} -split_source] \
        options
} -result {-split_source 1}

test parse.allowed_name_without_dash "ALLOWED may omit the dash" -body {
    dict get [dm::pattern::parse \
        {-ratio 2:2 -order cc -dummies 1 -split_source 0} split_source] \
        options
} -result {-split_source 0}

# One refusal per bad input; each message is its own.
set pattern_test::refusals {
    ratio_zero {-ratio 1:0 -order id -dummies 1}
        {dm::pattern: -ratio '1:0': a unit count must be a whole number >= 1; entry 2: '0' is zero}
    ratio_negative {-ratio 1:-3 -order id -dummies 1}
        {dm::pattern: -ratio '1:-3': a unit count must be*'-3' is negative}
    ratio_fraction {-ratio 1:1.5 -order id -dummies 1}
        {dm::pattern: -ratio '1:1.5': a unit count must be*'1.5' is not a whole number}
    ratio_word {-ratio abc:2 -order id -dummies 1}
        {dm::pattern: -ratio 'abc:2': a unit count must be*entry 1: 'abc' is not a whole number}
    ratio_empty {-ratio {} -order id -dummies 1}
        {dm::pattern: -ratio '': the ratio is empty*}
    ratio_empty_entry {-ratio 1::2 -order id -dummies 1}
        {dm::pattern: -ratio '1::2': entry 2 is empty}
    ratio_single_device {-ratio 4 -order id -dummies 1}
        {dm::pattern: -ratio '4': a matched array needs at least 2 devices, got 1}
    ratio_series_zero {-ratio 1/0:1 -order id -dummies 1}
        {dm::pattern: -ratio '1/0:1': a series count must be a whole number >= 1; entry 1 '1/0': '0' is zero}
    ratio_parallel_zero {-ratio 0/4:1 -order id -dummies 1}
        {dm::pattern: -ratio '0/4:1': a parallel count must be*'0' is zero}
    ratio_two_slashes {-ratio 1/2/3:1 -order id -dummies 1}
        {dm::pattern: -ratio '1/2/3:1': entry 1 '1/2/3' is neither N*nor p/s*}
    order_unknown {-ratio 2:2 -order xy -dummies 1}
        {dm::pattern: -order 'xy': the order must be cc (common-centroid) or id (interdigitated)}
    dummies_zero {-ratio 2:2 -order cc -dummies 0}
        {dm::pattern: -dummies '0': the dummy count must be a whole number >= 1; '0' is zero}
    dummies_negative {-ratio 2:2 -order cc -dummies -1}
        {dm::pattern: -dummies '-1': the dummy count must be*'-1' is negative}
    dummies_fraction {-ratio 2:2 -order cc -dummies 1.5}
        {dm::pattern: -dummies '1.5': the dummy count must be*'1.5' is not a whole number}
    rows_zero {-ratio 2:2 -order cc -dummies 1 -rows 0}
        {dm::pattern: -rows '0': the row count must be a whole number >= 1; '0' is zero}
    rows_fraction {-ratio 2:2 -order cc -dummies 1 -rows 2.5}
        {dm::pattern: -rows '2.5': the row count must be*'2.5' is not a whole number}
    rows_negative {-ratio 2:2 -order cc -dummies 1 -rows -2}
        {dm::pattern: -rows '-2': the row count must be*'-2' is negative}
    cc_one_row {-ratio 2:2 -order cc -dummies 1 -rows 1}
        {dm::pattern: -ratio '2:2' -order cc -rows 1: common-centroid order (cc) needs at least 2 rows, got 1}
    id_1x1_one_unit_each {-ratio 1:1 -order id -dummies 1}
        {dm::pattern: -ratio '1:1' -order id -rows 1: with one unit of each device per row, the units cannot share a centroid*}
    cc_two_odd_counts {-ratio 1:1:2 -order cc -dummies 1 -rows 2}
        {dm::pattern: -ratio '1:1:2' -order cc -rows 2: devices 0 and 1 have odd unit counts (1 and 1) and cannot share a centroid*}
    cc_odd_count_even_rows {-ratio 1:2:2 -order cc -dummies 1 -rows 2}
        {dm::pattern: -ratio '1:2:2' -order cc -rows 2: device 0 has an odd unit count (1) and needs the centre site, which 2 rows do not have*}
    id_two_odd_counts_one_row {-ratio 1:1:2 -order id -dummies 1}
        {dm::pattern: -ratio '1:1:2' -order id -rows 1: devices 0 and 1 have odd unit counts per row (1 and 1) and cannot share a centroid*}
    units_do_not_fill_rows {-ratio 2:4 -order cc -dummies 1 -rows 4}
        {dm::pattern: -ratio '2:4' -order cc -rows 4: 6 units do not fill 4 rows*}
    id_device_not_divisible_by_rows {-ratio 1:3 -order id -dummies 1 -rows 2}
        {dm::pattern: -ratio '1:3' -order id -rows 2: device 0 has 1 units, which do not divide by 2 rows*}
    missing_ratio {-order cc -dummies 1}
        {dm::pattern: missing required option(s): -ratio}
    missing_order {-ratio 2:2 -dummies 1}
        {dm::pattern: missing required option(s): -order}
    missing_dummies {-ratio 2:2 -order cc}
        {dm::pattern: missing required option(s): -dummies}
    option_twice {-ratio 2:2 -order cc -dummies 1 -ratio 2:2}
        {dm::pattern: option -ratio is given twice}
    option_unknown {-ratio 2:2 -order cc -dummies 1 -fingers 2}
        {dm::pattern: unknown option '-fingers' (given '2'); accepted: -ratio -order -dummies -rows}
    option_without_value {-ratio 2:2 -order cc -dummies}
        {dm::pattern: option '-dummies' has no value}
    option_list_not_a_list {-ratio "2:2}
        {dm::pattern: the option list is not a Tcl list*}
    extra_not_allowed {-ratio 2:2 -order cc -dummies 1 -split_source 1}
        {dm::pattern: unknown option '-split_source'*}
}

foreach {name arglist glob} $pattern_test::refusals {
    test parse.refuses_$name "refused: $arglist" -body {
        dm::pattern::parse $arglist
    } -returnCodes error -match glob -result $glob
}

test parse.refuses_flag_not_0_or_1 "a flag takes 0 or 1" -body {
    dm::pattern::parse {-ratio 2:2 -order cc -dummies 1 -split_source 2} \
        -split_source
} -returnCodes error -match glob \
    -result {dm::pattern: -split_source '2': a flag must be 0 or 1}

test parse.every_refusal_message_differs "each bad input has its own message" \
    -body {
    set messages {}
    foreach {name arglist glob} $pattern_test::refusals {
        catch {dm::pattern::parse $arglist} msg
        lappend messages $msg
    }
    expr {[llength [lsort -unique $messages]] == [llength $messages]}
} -result 1

# ------------------------------------------------------------ names

test ratio_name.1x4 "1:4 -> 1x4" -body {
    dm::pattern::ratio_name [dm::pattern::parse {-ratio 1:4 -order id -dummies 1}]
} -result 1x4

test ratio_name.1s4 "1/4 -> 1s4" -body {
    dm::pattern::ratio_name {devices {{par 1 ser 4 units 4}}}
} -result 1s4

test ratio_name.2x8x8 "2:8:8 -> 2x8x8" -body {
    dm::pattern::ratio_name [dm::pattern::parse {-ratio 2:8:8 -order id -dummies 1}]
} -result 2x8x8

test ratio_name.1s4x1 "1/4:1 -> 1s4x1" -body {
    dm::pattern::ratio_name [dm::pattern::parse {-ratio 1/4:1 -order id -dummies 1}]
} -result 1s4x1

test cell_name.spec_example "dm_mirror_n_1x4_cc_r2_d2 from its fields" -body {
    dm::pattern::cell_name mirror n {devices {{par 1 ser 1 units 1}
        {par 4 ser 1 units 4}} order cc rows 2 dummies 2 options {}}
} -result dm_mirror_n_1x4_cc_r2_d2

test cell_name.split_source_suffix "-split_source 1 adds _ss" -body {
    dm::pattern::cell_name mirror n [dm::pattern::parse \
        {-ratio 2:8 -order cc -dummies 2 -split_source 1} -split_source]
} -result dm_mirror_n_2x8_cc_r2_d2_ss

test cell_name.split_source_0_no_suffix "-split_source 0 adds nothing" -body {
    dm::pattern::cell_name mirror p [dm::pattern::parse \
        {-ratio 2:8 -order id -dummies 1 -split_source 0} -split_source]
} -result dm_mirror_p_2x8_id_r1_d1

test cell_name.only_word_characters {cell names hold only [A-Za-z0-9_]} -body {
    regexp {^[A-Za-z0-9_]+$} [dm::pattern::cell_name mirror n \
        [dm::pattern::parse {-ratio 1/4:1 -order id -dummies 1}]]
} -result 1

test cell_name.refuses_bad_primitive "a primitive name with '-'" -body {
    dm::pattern::cell_name my-mirror n \
        [dm::pattern::parse {-ratio 2:2 -order id -dummies 1}]
} -returnCodes error -match glob -result {*primitive 'my-mirror' may hold only*}

test cell_name.refuses_option_without_suffix "an extra with no table entry" \
    -body {
    dm::pattern::cell_name mirror n [dm::pattern::parse \
        {-ratio 2:2 -order id -dummies 1 -fingers 2} -fingers]
} -returnCodes error -match glob -result {*option -fingers has no cell-name suffix*}

cleanupTests
