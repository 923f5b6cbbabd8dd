# tests/primitives.test: the primitives' recipes in pure Tcl (no Magic): ports, net maps, names, series strings,
# and bad input refused with a message that names the argument, before anything is drawn.
package require tcltest
namespace import ::tcltest::*

namespace eval dm::primtest {
    variable root [file normalize [file join [file dirname [info script]] ..]]
}
foreach f {tech/grid.tcl lib/pattern.tcl lib/array.tcl lib/ring.tcl lib/mirror.tcl lib/cascode.tcl lib/pair.tcl lib/views.tcl lib/cases.tcl} {
    source [file join $dm::primtest::root $f]
}
namespace eval dm::build { variable leafdir }
set dm::build::leafdir [file join $dm::primtest::root leaf]

# The devices of a plan's units as {token d g s} with dummies left out, sorted.
proc dm::primtest::unit_nets {plan} {
    set out {}
    foreach u [dict get $plan units] {
        if {[dict get $u token] ne "D"} { lappend out [list [dict get $u token] [dict get $u d] [dict get $u g] [dict get $u s]] }
    }
    return [lsort -unique $out]
}

test mirror-ports {the ratioed mirror's ports: D0..Dk, S, B} -body {
    dict get [dm::mirror::plan {-polarity n -ratio 2:8 -order cc -dummies 1}] ports
} -result {D0 D1 S B}

test mirror-split-source-ports {-split_source 1 gives each device its own source port and the _ss name} -body {
    set p [dm::mirror::plan {-polarity n -ratio 2:8 -order cc -dummies 1 -split_source 1}]
    list [dict get $p name] [dict get $p ports] [dm::primtest::unit_nets $p]
} -result {dm_mirror_n_2x8_cc_r2_d1_ss {D0 D1 S0 S1 B} {{0 D0 D0 S0} {1 D1 D0 S1}}}

test mirror-series-device {a 1/4 device is one string of 4 units: drain, three joints, source} -body {
    set p [dm::mirror::plan {-polarity n -ratio 4:1/4 -order cc -dummies 2}]
    list [dict get $p name] [dm::primtest::unit_nets $p]
} -result {dm_mirror_n_4x1s4_cc_r2_d2 {{0 D0 D0 S} {1 D1 D0 N1_0_0} {1 N1_0_0 D0 N1_0_1} {1 N1_0_1 D0 N1_0_2} {1 N1_0_2 D0 S}}}

test mirror-series-joints-not-ports {joint nets are buses but no pins} -body {
    set p [dm::mirror::plan {-polarity n -ratio 4:1/4 -order cc -dummies 2}]
    lmap pin [dict get $p pins] {lindex $pin 0}
} -result {D0 D1 S B}

test cascode-net-map {the wide-swing cascode: bottoms gate IIN, cascodes gate IB, reference cascode drain IIN, Vb diode IB to S in series} -body {
    set p [dm::cascode::plan {-polarity n -ratio 2:8 -vb 1/4 -order cc -dummies 1}]
    list [dict get $p name] [dict get $p ports] [dm::primtest::unit_nets $p]
} -result {dm_cascode_n_2x8_vb1s4_cc_r2_d1 {IIN IB OUT1 S B} {{0 X0 IIN S} {1 X1 IIN S} {2 IIN IB X0} {3 OUT1 IB X1} {4 IB IB N4_0_0} {4 N4_0_0 IB N4_0_1} {4 N4_0_1 IB N4_0_2} {4 N4_0_2 IB S}}}

test cascode-vb-centroid {the Vb diode's units share the cascodes' centroid (one partner group of every device)} -body {
    set p [dm::cascode::plan {-polarity p -ratio 4:4:4:4:4 -vb 1/4 -order id -rows 2 -dummies 2}]
    dm::pattern::prove [dict get $p rows] {{0 1 2 3 4 5 6 7 8 9 10}}
    dict get $p name
} -result {dm_cascode_p_4x4x4x4x4_vb1s4_id_r2_d2}

test ring-wrap-ports {dm::ring wraps a plain cell: its ports, its ring net, and the name} -body {
    set p [dm::ring::wrap {-cell dm_plain_nfet -polarity n -net S}]
    list [dict get $p name] [dict get $p ports] [dict get $p ring net]
} -result {dm_ring_n_plain_nfet_netS {S G D} S}

test ring-wrap-pins-on-grid {the wrapped cell's pins land on track crossings of the ring cell} -body {
    set p [dm::ring::wrap {-cell dm_plain_pfet -polarity p -net S}]
    set T $::dm::grid::track
    lmap pin [dict get $p pins] {expr {[lindex $pin 1] % $T == 0 && [lindex $pin 2] % $T == 0}}
} -result {1 1 1}

test ring-wrap-body-port {a wrapped cell whose subcircuit ends with a body port gets the ring net there} -body {
    list [dm::ring::child_nodes dm_x ".subckt dm_x S G D B\n" {S G D} S] \
        [dm::ring::child_nodes dm_y ".subckt dm_y A B SUB\n" {A B SUB} SUB]
} -result {{S G D S} {A B SUB}}

test ring-wrap-resistor {the plain resistor cell wraps with its labelled ports only} -body {
    set p [dm::ring::wrap {-cell dm_plain_res -polarity n -net SUB}]
    list [dict get $p name] [dict get $p ports] [lindex [split [string trim [dict get $p spice]] \n] end-1]
} -result {dm_ring_n_plain_res_netSUB {A B SUB} {X0 A B SUB dm_plain_res}}

test ring-wrap-refuses-port-mismatch {a subcircuit whose ports differ from the labels is refused} -body {
    dm::ring::child_nodes dm_z ".subckt dm_z D G S B\n" {S G D} S
} -returnCodes error -match glob -result {*ports 'D G S B' must be the labelled ports 'S G D'*}

test ring-wrap-refuses-missing-subckt {a spice file without the cell's subcircuit is refused} -body {
    dm::ring::child_nodes dm_z ".subckt other A\n" {A} A
} -returnCodes error -match glob -result {*has no .subckt dm_z*}

# Bad input: each refusal names the argument.
foreach {tname script words} {
    cascode-no-vb {dm::cascode::plan {-polarity n -ratio 2:8 -order cc -dummies 1}} {*-vb is required*}
    cascode-vb-not-whole {dm::cascode::plan {-polarity n -ratio 2:8 -vb 1/4.5 -order cc -dummies 1}} {*-vb '1/4.5'*whole series units*}
    cascode-vb-series-zero {dm::cascode::plan {-polarity n -ratio 2:8 -vb 1/0 -order cc -dummies 1}} {*-vb '1/0'*}
    cascode-vb-no-series {dm::cascode::plan {-polarity n -ratio 2:8 -vb 1 -order cc -dummies 1}} {*-vb '1'*}
    cascode-vb-twice {dm::cascode::plan {-polarity n -ratio 2:8 -vb 1/4 -vb 1/5 -order cc -dummies 1}} {*-vb is given twice*}
    cascode-unknown-option {dm::cascode::plan {-polarity n -ratio 2:8 -vb 1/4 -order cc -dummies 1 -fold 2}} {*unknown option*-fold*}
    cascode-series-branch {dm::cascode::plan {-polarity n -ratio 2:1/4 -vb 1/4 -order cc -dummies 1}} {*a branch is parallel units only*}
    mirror-series-zero {dm::mirror::plan {-polarity n -ratio 4:1/0 -order cc -dummies 1}} {*-ratio*}
    mirror-no-polarity {dm::mirror::plan {-ratio 2:8 -order cc -dummies 1}} {*-polarity is required*}
    ring-net-not-port {dm::ring::wrap {-cell dm_plain_nfet -polarity n -net VSS}} {*-net 'VSS': the ring net must be a port of dm_plain_nfet*}
    ring-unknown-cell {dm::ring::wrap {-cell dm_nothing -polarity n -net S}} {*-cell: no leaf cell 'dm_nothing.mag'*}
    ring-bad-polarity {dm::ring::wrap {-cell dm_plain_nfet -polarity x -net S}} {*-polarity 'x'*}
    ring-unknown-option {dm::ring::wrap {-cell dm_plain_nfet -polarity n -net S -halo 3}} {*unknown option '-halo'*}
    ring-cell-without-bbox {dm::ring::wrap {-cell dm_nunit -polarity n -net S}} {*no FIXED_BBOX property*}
    pair-bad-side {dm::pair::plan {-a x -b y -side left}} {*-side 'left'*}
    pair-missing-b {dm::pair::plan {-a x -side right}} {*-b is required*}
} {
    test refuses-$tname "bad input ($tname) is refused, naming the argument" -body $script \
        -returnCodes error -match glob -result $words
}

# A ring of the wrong polarity passes the layout checks and fails DRC and LVS, so the wrapper refuses it.
foreach {tname cell polarity message} {
    pfet-in-ptap dm_plain_pfet n
        {dm::ring: -polarity 'n' with -cell dm_plain_pfet: the cell holds pfet devices; a p-tap ring (polarity n) suits nfet and res_xhigh_po devices, and an n-tap ring (polarity p) suits pfet devices}
    nfet-in-ntap dm_plain_nfet p
        {dm::ring: -polarity 'p' with -cell dm_plain_nfet: the cell holds nfet devices; a p-tap ring (polarity n) suits nfet and res_xhigh_po devices, and an n-tap ring (polarity p) suits pfet devices}
    res-in-ntap dm_plain_res p
        {dm::ring: -polarity 'p' with -cell dm_plain_res: the cell holds res_xhigh_po devices; a p-tap ring (polarity n) suits nfet and res_xhigh_po devices, and an n-tap ring (polarity p) suits pfet devices}
} {
    test ring-refuses-$tname "a ring whose polarity does not suit the cell's devices ($tname) is refused" -body {
        dm::ring::wrap [list -cell $cell -polarity $polarity -net [expr {$cell eq "dm_plain_res" ? "SUB" : "S"}]]
    } -returnCodes error -result $message
}

foreach {cell polarity net name} {
    dm_plain_pfet p S dm_ring_p_plain_pfet_netS
    dm_plain_nfet n S dm_ring_n_plain_nfet_netS
    dm_plain_res n SUB dm_ring_n_plain_res_netSUB
} {
    test ring-polarity-suits-$cell "$cell takes the ring of polarity $polarity" -body {
        dict get [dm::ring::wrap [list -cell $cell -polarity $polarity -net $net]] name
    } -result $name
}

# The plain nfet drawing under a subcircuit of the test's own, wrapped with net S; returns {code name-or-message}.
proc dm::primtest::wrap_spice {spice polarity} {
    set dir [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] dm-primtest-spice-[pid]]
    file delete -force $dir
    file mkdir $dir
    file copy [file join $dm::build::leafdir dm_plain_nfet.mag] [file join $dir dm_x.mag]
    if {$spice ne ""} {
        set f [open [file join $dir dm_x.spice] w]
        puts -nonewline $f $spice
        close $f
    }
    set keep $dm::build::leafdir
    set dm::build::leafdir $dir
    set code [catch {dict get [dm::ring::wrap [list -cell dm_x -polarity $polarity -net S]] name} out]
    set dm::build::leafdir $keep
    file delete -force $dir
    return [list $code $out]
}

foreach {tname polarity spice result} {
    no-spice n {}
        {1 {dm::ring: -polarity 'n' with -cell dm_x: no leaf/dm_x.spice to read its devices from; a p-tap ring (polarity n) suits nfet and res_xhigh_po devices, and an n-tap ring (polarity p) suits pfet devices}}
    no-device n ".subckt dm_x S G D B\n.ends dm_x\n"
        {1 {dm::ring: -polarity 'n' with -cell dm_x: leaf/dm_x.spice holds no device; a p-tap ring (polarity n) suits nfet and res_xhigh_po devices, and an n-tap ring (polarity p) suits pfet devices}}
    model-missing n ".subckt dm_x S G D B\nXU0 D G S B w=4 l=4\n.ends dm_x\n"
        {1 {dm::ring: -polarity 'n' with -cell dm_x: device XU0 of leaf/dm_x.spice has model 'b', which is no nfet, pfet or res_xhigh_po; a p-tap ring (polarity n) suits nfet and res_xhigh_po devices, and an n-tap ring (polarity p) suits pfet devices}}
    other-model n ".subckt dm_x S G D B\nXU0 D G S B sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4\nXR0 D S B sky130_fd_pr__res_high_po_1p41 l=7\n.ends dm_x\n"
        {1 {dm::ring: -polarity 'n' with -cell dm_x: device XR0 of leaf/dm_x.spice has model 'sky130_fd_pr__res_high_po_1p41', which is no nfet, pfet or res_xhigh_po; a p-tap ring (polarity n) suits nfet and res_xhigh_po devices, and an n-tap ring (polarity p) suits pfet devices}}
    nfet-then-pfet n ".subckt dm_x S G D B\nXU0 D G S B sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4\nXU1 D G S B sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4\n.ends dm_x\n"
        {1 {dm::ring: -polarity 'n' with -cell dm_x: the cell holds nfet and pfet devices, which no one ring suits; a p-tap ring (polarity n) suits nfet and res_xhigh_po devices, and an n-tap ring (polarity p) suits pfet devices}}
    pfet-then-nfet p ".subckt dm_x S G D B\nXU0 D G S B sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4\nXU1 D G S B sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4\n.ends dm_x\n"
        {1 {dm::ring: -polarity 'p' with -cell dm_x: the cell holds nfet and pfet devices, which no one ring suits; a p-tap ring (polarity n) suits nfet and res_xhigh_po devices, and an n-tap ring (polarity p) suits pfet devices}}
    nfet-and-res-in-ntap p ".subckt dm_x S G D B\nXU0 D G S B sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4\nXR0 D S B sky130_fd_pr__res_xhigh_po_1p41 l=7.21\n.ends dm_x\n"
        {1 {dm::ring: -polarity 'p' with -cell dm_x: the cell holds nfet and res_xhigh_po devices; a p-tap ring (polarity n) suits nfet and res_xhigh_po devices, and an n-tap ring (polarity p) suits pfet devices}}
    nfet-and-res-in-ptap n ".subckt dm_x S G D B\nXU0 D G S B sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4\nXR0 D S B sky130_fd_pr__res_xhigh_po_1p41 l=7.21\n.ends dm_x\n"
        {0 dm_ring_n_x_netS}
    upper-case-model n "* comment line\n.SUBCKT dm_x S G D B\nXU0 D G S B SKY130_FD_PR__NFET_G5V0D10V5\n+ w=4 l=4\n.ENDS dm_x\n"
        {0 dm_ring_n_x_netS}
    inner-pfet-in-ptap n ".subckt dm_inner D G S B\nXU0 D G S B sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4\n.ends dm_inner\n.subckt dm_x S G D B\nX0 D G S B dm_inner\n.ends dm_x\n"
        {1 {dm::ring: -polarity 'n' with -cell dm_x: the cell holds pfet devices; a p-tap ring (polarity n) suits nfet and res_xhigh_po devices, and an n-tap ring (polarity p) suits pfet devices}}
    inner-pfet-in-ntap p ".subckt dm_inner D G S B\nXU0 D G S B sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4\n.ends dm_inner\n.subckt dm_x S G D B\nX0 D G S B dm_inner\n.ends dm_x\n"
        {0 dm_ring_p_x_netS}
    outside-subckt n ".subckt dm_x S G D B\nX0 D G S B dm_elsewhere\n.ends dm_x\n"
        {1 {dm::ring: -polarity 'n' with -cell dm_x: device X0 of leaf/dm_x.spice has model 'dm_elsewhere', which is no nfet, pfet or res_xhigh_po; a p-tap ring (polarity n) suits nfet and res_xhigh_po devices, and an n-tap ring (polarity p) suits pfet devices}}
} {
    test ring-devices-$tname "the ring polarity judged from leaf/CELL.spice ($tname)" -body {
        dm::primtest::wrap_spice $spice $polarity
    } -result $result
}

test ring-cell-without-ports {a wrapped cell without a port label on metal2 is refused} -setup {
    set dir [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] dm-primtest-[pid]]
    file mkdir $dir
    set f [open [file join $dir dm_noport.mag] w]
    puts $f "magic\ntech sky130A\nmagscale 1 2\n<< labels >>\nrlabel metal1 0 0 56 56 0 A\nport 1 nsew\n<< properties >>\nstring FIXED_BBOX 0 0 920 920\n<< end >>"
    close $f
    set keep $dm::build::leafdir
    set dm::build::leafdir $dir
} -body {
    dm::ring::wrap {-cell dm_noport -polarity n -net A}
} -cleanup {
    set dm::build::leafdir $keep
    file delete -force $dir
} -returnCodes error -match glob -result {*no port label on metal2*}

test views-less-bus {a pin square within a bus's height cuts it along x} -body {
    dm::views::less {{0 0 1000 56}} {{400 0 456 56}}
} -result {{0 0 400 56} {456 0 1000 56}}

test views-less-vertical {a pin square within a vertical's width cuts it along y, at its end} -body {
    dm::views::less {{0 0 66 900}} {{0 834 66 900}}
} -result {{0 0 66 834}}

test views-less-outside {a hole wider than a vertical, or taller than a bus, leaves it whole} -body {
    list [dm::views::less {{0 0 66 900}} {{-10 834 66 900}}] [dm::views::less {{0 0 1000 56}} {{400 0 456 60}}]
} -result {{{0 0 66 900}} {{0 0 1000 56}}}

test views-less-two-holes {two holes in either order leave the same three pieces} -body {
    list [dm::views::less {{0 0 1000 56}} {{100 0 156 56} {600 0 656 56}}] \
        [dm::views::less {{0 0 1000 56}} {{600 0 656 56} {100 0 156 56}}]
} -result {{{0 0 100 56} {156 0 600 56} {656 0 1000 56}} {{0 0 100 56} {156 0 600 56} {656 0 1000 56}}}

# the PIN names of a LEF macro and the pin names of a symbol listing, in their order
proc dm::primtest::lef_pins {text} {
    if {![regexp {\nMACRO (\S+)\n} $text -> macro]} { error "no MACRO line" }
    set names [lmap line [split $text \n] {
        if {![regexp {^  PIN (\S+)$} $line -> n]} continue
        set n
    }]
    if {![llength $names]} { error "macro $macro has no PIN" }
    return $names
}

proc dm::primtest::sym_pins {text} {
    if {![regexp {\ncell (\S+) } $text -> cell]} { error "no cell line" }
    set names [lmap line [split $text \n] {
        if {![regexp {^pin (\S+) } $line -> n]} continue
        set n
    }]
    if {![llength $names]} { error "cell $cell has no pin line" }
    return $names
}

proc dm::primtest::repeated {names} {
    set seen {}
    set out {}
    foreach n $names {
        if {$n in $seen && $n ni $out} { lappend out $n }
        lappend seen $n
    }
    return $out
}

# the PORT count of each PIN of a LEF macro
proc dm::primtest::lef_ports {text} {
    set out {}
    set pin ""
    foreach line [split $text \n] {
        if {[regexp {^  PIN (\S+)$} $line -> pin]} { dict incr out $pin 0 }
        if {$pin ne "" && $line eq "    PORT"} { dict incr out $pin }
        if {[regexp {^  END (\S+)$} $line]} { set pin "" }
    }
    return $out
}

# The two abutted pairs of one polarity, whose halves' ring nets join as one port AB_B.
proc dm::primtest::joined_pairs {} {
    variable root
    set cases [dm::cases::read [file join $root tests cases cases.tcl]]
    set out {}
    foreach name {dm_pair_right_mirror_n_1x2_id_r1_d2_mirror_n_1x2_id_r1_d2 dm_pair_right_mirror_p_1x2_cc_r3_d2_mirror_p_1x2_cc_r3_d2} {
        set hit [lsearch -inline -index 0 -exact $cases $name]
        if {$hit eq ""} { error "tests/cases/cases.tcl has no case $name" }
        lappend out [dm::cases::plan [lindex $hit 1] [lindex $hit 2]]
    }
    return $out
}

test views-pin-helpers {the test's readers find a repeated name and refuse a text without pins} -body {
    list [dm::primtest::repeated {A B A C B A}] [dm::primtest::repeated {A B C}] \
        [catch {dm::primtest::lef_pins "VERSION 5.7 ;\nEND LIBRARY\n"}] \
        [catch {dm::primtest::lef_pins "VERSION 5.7 ;\nMACRO x\n  SIZE 1 BY 1 ;\nEND x\n"}] \
        [catch {dm::primtest::sym_pins "# a listing\n"}] \
        [catch {dm::primtest::sym_pins "cell x mirror\nsize_tracks 1 1\n"}]
} -result {{A B} {} 1 1 1 1}

test views-lef-joined-pin-once {a pair's joined ring net is one PIN with a PORT for each half} -body {
    lmap plan [dm::primtest::joined_pairs] {
        set lef [dm::views::lef $plan]
        list [dm::primtest::repeated [dm::primtest::lef_pins $lef]] [dict get [dm::primtest::lef_ports $lef] AB_B] \
            [llength [dm::primtest::lef_pins $lef]]
    }
} -result {{{} 2 7} {{} 2 7}}

test views-sym-joined-pin-once {a pair's symbol listing gives each of its subcircuit's ports one pin} -body {
    lmap plan [dm::primtest::joined_pairs] {
        set names [dm::primtest::sym_pins [dm::views::sym $plan]]
        list [dm::primtest::repeated $names] [expr {$names eq [dict get $plan ports]}]
    }
} -result {{{} 1} {{} 1}}

test views-committed-joined-pin-once {the committed LEF and symbol listing of both pairs hold each pin once} -body {
    lmap plan [dm::primtest::joined_pairs] {
        set name [dict get $plan name]
        set out {}
        foreach {kind reader} {lef lef_pins sym sym_pins} {
            set f [open [file join $dm::primtest::root views $kind $name.$kind]]
            lappend out [dm::primtest::repeated [dm::primtest::$reader [read $f]]]
            close $f
        }
        set out
    }
} -result {{{} {}} {{} {}}}

test views-lef-shapes-of-one-net {a block's net of two pin shapes is one PIN, in the order its first shape comes} -body {
    set plan [dict create name blk W 2000 H 2000 drawn_by test obs_layers {met1 {{0 0 2000 2000}}} pin_rects {
        {X SIGNAL met3 0 0 66 66} {Y SIGNAL met3 100 0 166 66} {X SIGNAL met3 200 0 266 66}}]
    set lef [dm::views::lef $plan]
    list [dm::primtest::lef_pins $lef] [dm::primtest::lef_ports $lef]
} -result {{X Y} {X 2 Y 1}}

test views-lef-refuses-two-uses {a net whose pin shapes give two uses is refused, naming the net} -body {
    dm::views::lef [dict create name blk W 2000 H 2000 drawn_by test obs_layers {met1 {{0 0 2000 2000}}} pin_rects {
        {VSS GROUND met3 0 0 66 66} {VSS SIGNAL met3 200 0 266 66}}]
} -returnCodes error -match glob -result {*blk*VSS*GROUND*SIGNAL*}

cleanupTests
