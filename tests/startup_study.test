package require tcltest 2.5
namespace import -force ::tcltest::*

namespace eval study_test {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable runs [file join $root build run tests startup-study]
    variable limits [file join $root signoff bmref.limits.toml]
    variable toml [file join $root signoff bmref.toml]
    variable block [file join $root block bmref.spice]
    variable deck [file join $root benches startup.sp]
    variable return_deck [file join $root benches startup_return.sp]
    variable candidates [file join $root sizing startup]
    variable kit [file join $::env(PDK_ROOT) sky130A libs.tech combined]

    # The header of run.sp that `signoff sim signoff/bmref.toml dc --schematic --corner ss_cold_rhigh` writes, with
    # the kit's folder as KIT. Signoff writes its seed line at every corner. It is left out here, since the seed
    # draws nothing while MC_MM_SWITCH is 0.
    variable signoff_ss {
        ".param MC_MM_SWITCH=0"
        ".param MC_PR_SWITCH=0"
        ".param corner_factor=1"
        ".param process_mc_factor=1"
        ".param mismatch_factor=1"
        ".include KIT/continuous/parameters_fet_ss.spice"
        ".include KIT/continuous/parameters_res_high.spice"
        ".include KIT/continuous/parameters_cap_high.spice"
        ".include KIT/continuous/models_global.spice"
        ".include KIT/continuous/models_fet.spice"
        ".include KIT/continuous/models_bjt.spice"
        ".include KIT/continuous/models_diodes.spice"
        ".include KIT/continuous/models_resistors.spice"
        ".include KIT/continuous/models_capacitors.spice"
        ".include KIT/corners/ss.spice"
        ".include KIT/corners/ss/specialized_cells.spice"
        ".include KIT/rescap/res_high__cap_high.spice"
        ".include KIT/rescap/res_high__cap_high__lin.spice"
        ".temp -40"
        ".param vdd=3.0"
    }

    # the same of the second sample at tt after `signoff sim signoff/bmref.toml mc --schematic --samples 2`, the seed
    # line without its trailing space
    variable signoff_mc {
        ".param MC_MM_SWITCH=1"
        ".param MC_PR_SWITCH=0"
        ".param corner_factor=1"
        ".param process_mc_factor=1"
        ".param mismatch_factor=1"
        ".include KIT/continuous/parameters_fet_tt.spice"
        ".include KIT/continuous/parameters_res_nom.spice"
        ".include KIT/continuous/parameters_cap_nom.spice"
        ".include KIT/continuous/models_global.spice"
        ".include KIT/continuous/models_fet.spice"
        ".include KIT/continuous/models_bjt.spice"
        ".include KIT/continuous/models_diodes.spice"
        ".include KIT/continuous/models_resistors.spice"
        ".include KIT/continuous/models_capacitors.spice"
        ".include KIT/corners/tt.spice"
        ".include KIT/corners/tt/specialized_cells.spice"
        ".include KIT/rescap/res_typical__cap_typical.spice"
        ".include KIT/rescap/res_typical__cap_typical__lin.spice"
        ".option seed=2"
        ".temp 27"
        ".param vdd=3.3"
    }
}
source [file join $study_test::root sizing startup_study.tcl]
set dm::startup_study::out [file join $study_test::runs study]

proc study_test::spit {path text} {
    file mkdir [file dirname $path]
    set f [open $path w]
    puts -nonewline $f $text
    close $f
    return $path
}

proc study_test::slurp {path} {
    set f [open $path r]
    set text [read $f]
    close $f
    return $text
}

# an error's message, or "no error"
proc study_test::failure {script} {
    if {[catch {uplevel 1 $script} msg]} {return $msg}
    return "no error"
}

# the file PATH with MAP applied, as NAME under the test folder
proc study_test::file_with {path name map} {
    variable runs
    set text [slurp $path]
    set changed [string map $map $text]
    if {$changed eq $text} {error "the map $map changes nothing in $path"}
    return [spit [file join $runs files $name [file tail $path]] $changed]
}

# TEXT as the file NAME/FILE under the test folder
proc study_test::written {name file text} {
    variable runs
    return [spit [file join $runs files $name $file] $text]
}

# the lines of a header with its parameter line split into one line a parameter, as signoff writes them
proc study_test::split_params {lines} {
    set out {}
    foreach line $lines {
        if {[string match ".param MC_MM_SWITCH=*" $line]} {
            foreach word [lrange $line 1 end] {lappend out ".param $word"}
        } else {
            lappend out $line
        }
    }
    return $out
}

# 1 where X lies within 1e-6 of DUE, relative
proc study_test::near {x due} {
    expr {abs($x - $due) <= 1e-6 * abs($due)}
}

# return records of the pairs of forced and returned current (uA), isu 0
proc study_test::curve {pairs} {
    lmap {f r} $pairs {dict create forced_ua $f returned_ua $r isu_na 0}
}

# return records of the forced currents FORCED (uA) and the start-up's currents ISU (nA)
proc study_test::leaking {forced isu} {
    lmap f $forced i $isu {dict create forced_ua $f returned_ua $f isu_na $i}
}

# the stdout of a run of DECK (startup, startup_return or psrr) around LINES
proc study_test::log {lines {deck startup}} {
    set title [dict get {
        startup {startup: each bmref output's settling after a supply ramp from 0 v, and the start-up's current through vssu}
        startup_return {startup_return: the bmref loop's return curve, a current forced into m1 against the current the pmos mirror returns}
        psrr {psrr: supply rejection of each bmref output current at 10 khz, relative ripple of vdd over relative ripple of iout}
    } $deck]
    set head [list "" "Note: Compatibility modes selected: hs a" "" "" "Circuit: $title" "" \
        "option SCALE: Scale is set to 1e-06 for instance and model parameters" \
        "Doing analysis at TEMP = -40.000000 and TNOM = 27.000000" "" "Using SPARSE 1.3 as Direct Linear Solver" \
        " Reference value :  0.00000e+00" "No. of Data Rows : 1"]
    return "[join [list {*}$head {*}$lines "Note: Simulation executed from .control section "] \n]\n"
}

# the figure lines of a start-up run: the self-test, four t90 and isu
proc study_test::figures {t90 isu} {
    list "selftest_na = 1000" {*}[lmap t $t90 {string cat "t90_us = " $t}] "isu_na = $isu"
}

# run NAME made of the given logs, as the study reads it after its runs end
proc study_test::fake {name stdout {stderr ""} {rc 0}} {
    variable runs
    set dir [file join $runs fake $name]
    file delete -force $dir
    spit [file join $dir stdout.log] $stdout
    spit [file join $dir stderr.log] $stderr
    dict set dm::unit_study::runs $name [dict create dir $dir rc $rc]
    return $dir
}

# a kit folder that holds the files of FILES and no other, each empty
proc study_test::fake_kit {name files} {
    variable runs
    set kit [file join $runs kits $name]
    file delete -force $kit
    foreach file $files {spit [file join $kit $file] ""}
    return $kit
}

# corners

test study-corners-count {the locked limits give 21 corners} -body {
    dict size [dm::startup_study::corners $study_test::limits]
} -result 21

test study-corners-tt {tt at 3.3 V and 27 C, res and cap nominal} -body {
    set c [dm::startup_study::corners $study_test::limits]
    lsort -stride 2 [dict get $c tt]
} -result {cap nom process tt res nom temp 27 vdd 3.3}

test study-corners-ss-cold-rhigh {ss_cold_rhigh at 3.0 V and -40 C, res and cap high} -body {
    set c [dm::startup_study::corners $study_test::limits]
    lsort -stride 2 [dict get $c ss_cold_rhigh]
} -result {cap high process ss res high temp -40 vdd 3.0}

test study-corners-names {the corners in the file's order} -body {
    set names [dict keys [dm::startup_study::corners $study_test::limits]]
    list [lindex $names 0] [lindex $names 6] [lindex $names end]
} -result {tt ss_cold_rhigh fs_hot_rhigh}

test study-corners-no-process {a corner without a process fails} -body {
    set p [study_test::written noprocess bmref.limits.toml \
        "\[\[corner\]\]\nname = \"tt\"\nvdd = 3.3\ntemp = 27\n"]
    string map [list $p FILE] [study_test::failure [list dm::startup_study::corners $p]]
} -result {FILE: corner tt has no process}

test study-corners-key-first {a key before the corner's name fails} -body {
    set p [study_test::written keyfirst bmref.limits.toml \
        "kind = \"analog\"\n\n\[\[corner\]\]\nprocess = \"tt\"\nname = \"tt\"\nvdd = 3.3\ntemp = 27\n"]
    string map [list $p FILE] [study_test::failure [list dm::startup_study::corners $p]]
} -result {FILE:4: corner key process before the corner's name}

test study-corners-missing {a missing limits file fails} -body {
    study_test::failure {dm::startup_study::corners /nonexistent/bmref.limits.toml}
} -result {/nonexistent/bmref.limits.toml: not readable (limits file)}

test study-corners-none {a limits file with no corner fails} -body {
    set p [study_test::written nocorner bmref.limits.toml \
        "kind = \"analog\"\n\n\[\[spec\]\]\nname = \"iout_tt\"\nmax = 10.5\n"]
    string map [list $p FILE] [study_test::failure [list dm::startup_study::corners $p]]
} -result {FILE: no corner}

# the kit's files of a corner

test study-header-ss-cold-rhigh {the lines of signoff's header at ss_cold_rhigh, in its order} -body {
    set c [dm::startup_study::corners $study_test::limits]
    set lines [study_test::split_params [dm::startup_study::header $c ss_cold_rhigh $study_test::kit]]
    set due [lmap line $study_test::signoff_ss {string map [list KIT $study_test::kit] $line}]
    expr {$lines eq $due ? "same" : $lines}
} -result same

test study-header-seed {a seed gives MC_MM_SWITCH=1 and the seed line, as signoff's second sample at tt} -body {
    set c [dm::startup_study::corners $study_test::limits]
    set lines [study_test::split_params [dm::startup_study::header $c tt $study_test::kit 2]]
    set due [lmap line $study_test::signoff_mc {string map [list KIT $study_test::kit] $line}]
    expr {$lines eq $due ? "same" : $lines}
} -result same

test study-header-no-seed {without a seed no seed line is written} -body {
    set c [dm::startup_study::corners $study_test::limits]
    lsearch -all -inline -glob [dm::startup_study::header $c tt $study_test::kit] ".option*"
} -result {}

test study-header-kit-corner {a kit without a file of ss_cold_rhigh serves tt and fails at ss_cold_rhigh} -body {
    set c [dm::startup_study::corners $study_test::limits]
    set kit_files {}
    foreach lines [list $study_test::signoff_ss $study_test::signoff_mc] {
        foreach line [lsearch -all -inline -glob $lines ".include KIT/*"] {
            lappend kit_files [string range $line [string length ".include KIT/"] end]
        }
    }
    set gone rescap/res_high__cap_high__lin.spice
    set kit [study_test::fake_kit nolin [lsearch -all -inline -not -exact $kit_files $gone]]
    list [llength [dm::startup_study::header $c tt $kit]] \
        [string map [list $kit KIT] [study_test::failure {dm::startup_study::header $c ss_cold_rhigh $kit}]]
} -result {16 {KIT/rescap/res_high__cap_high__lin.spice: not readable (kit models at ss_cold_rhigh)}}

test study-header-wrong-kit {a kit folder that does not exist fails at its first file} -body {
    set c [dm::startup_study::corners $study_test::limits]
    study_test::failure {dm::startup_study::header $c tt /nonexistent/nokit}
} -result {/nonexistent/nokit/continuous/parameters_fet_tt.spice: not readable (kit models at tt)}

test study-header-no-corner {a corner the limits do not hold fails} -body {
    set c [dm::startup_study::corners $study_test::limits]
    study_test::failure {dm::startup_study::header $c tt_cold $study_test::kit}
} -result {no corner tt_cold}

# the block with a candidate's start-up

test study-block-window {the window candidate gives the block as it stands} -body {
    set text [dm::startup_study::block_text $study_test::block [file join $study_test::candidates window.spice]]
    expr {$text eq [study_test::slurp $study_test::block]}
} -result 1

test study-block-window-lines {the window candidate's device lines are the block's own start-up lines} -body {
    set window [split [study_test::slurp [file join $study_test::candidates window.spice]] \n]
    set own [lsearch -all -inline -regexp $window {^X}]
    list [expr {$own eq [list {*}$dm::startup_study::block_lines]}] \
        [lmap line $own {expr {$line in [split [study_test::slurp $study_test::block] \n]}}]
} -result {1 {1 1}}

test study-block-pullup {the pull-up's lines and the extra line stand before .ends bmref, the block's own start-up gone} -body {
    set lines [split [dm::startup_study::block_text $study_test::block \
        [file join $study_test::candidates pullup.spice] {"RLEAK X VSSU 1G"}] \n]
    set end [lsearch -exact $lines ".ends bmref"]
    set devices [lsearch -all -inline -regexp $lines {^X(PU|REL|INA|INB)}]
    list [lsearch -glob $lines "XSU*"] [llength $devices] [lindex $lines [expr {$end - 36}]] \
        [lindex $lines [expr {$end - 2}]] [lindex $lines [expr {$end - 1}]] [lindex $lines $end]
} -result {-1 35 {XPU1 PU1 VSSU VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4} {XINB VCP X VSSU VSSU sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4} {RLEAK X VSSU 1G} {.ends bmref}}

test study-block-none {none leaves the block without a start-up} -body {
    set text [dm::startup_study::block_text $study_test::block none]
    set lines [split $text \n]
    set gone [expr {[llength [split [study_test::slurp $study_test::block] \n]] - [llength $lines]}]
    list [regexp -all -line {^XSU} $text] $gone [lindex $lines end-1]
} -result {0 2 {.ends bmref}}

test study-block-no-sub {a block without its second start-up line fails} -body {
    set p [study_test::file_with $study_test::block nosub {"XSUB VCP VB VSSU dm_ring_p_plain_pfet_netS\n" ""}]
    string map [list $p BLOCK] [study_test::failure [list dm::startup_study::block_text $p none]]
} -result {BLOCK: no line 'XSUB VCP VB VSSU dm_ring_p_plain_pfet_netS'}

test study-block-no-sua {a block whose first start-up line differs fails} -body {
    set p [study_test::file_with $study_test::block nosua {"XSUA VBP VCN VSSU" "XSUA VBP VB VSSU"}]
    string map [list $p BLOCK] [study_test::failure [list dm::startup_study::block_text $p none]]
} -result {BLOCK: no line 'XSUA VBP VCN VSSU dm_ring_p_plain_pfet_netS'}

test study-block-no-ends {a block without .ends bmref fails} -body {
    set p [study_test::file_with $study_test::block noends {".ends bmref" ".ends"}]
    string map [list $p BLOCK] [study_test::failure [list dm::startup_study::block_text $p none]]
} -result {BLOCK: no line '.ends bmref'}

test study-block-kick {the kick's current sources stand in the block's start-up lines} -body {
    set kick [file join $study_test::candidates kick.spice]
    set lines [split [dm::startup_study::block_text $study_test::block $kick] \n]
    set end [lsearch -exact $lines ".ends bmref"]
    list [lsearch -glob $lines "XSU*"] [lrange $lines [expr {$end - 2}] $end]
} -result {-1 {{IKA VBP VSSU pwl(0 0 20u 0 21u 5u 60u 5u 61u 0)} {IKB VCP VSSU pwl(0 0 20u 0 21u 5u 60u 5u 61u 0)} {.ends bmref}}}

test study-block-no-device {a candidate with comments only fails} -body {
    set p [study_test::written nodevice empty.spice "* an empty start-up\n\n"]
    string map [list $p CANDIDATE] [study_test::failure [list dm::startup_study::block_text $study_test::block $p]]
} -result {CANDIDATE: no device line}

test study-block-missing-candidate {a missing candidate fails} -body {
    study_test::failure {dm::startup_study::block_text $study_test::block /nonexistent/window.spice}
} -result {/nonexistent/window.spice: not readable (start-up candidate)}

# the loop broken at M1

test study-broken {the block gains the port VBNR and the PMOS mirror's VBN output becomes VBNR} -body {
    set text [dm::startup_study::block_text $study_test::block none]
    set old [split $text \n]
    set new [split [dm::startup_study::broken $text] \n]
    set changed [lmap a $old b $new {expr {$a eq $b ? [continue] : $b}}]
    list [llength $old] [llength $new] $changed
} -result {19 19 {{.subckt bmref VDD VSS IOUT1 IOUT2 IOUT3 IOUT4 VSSU VBNR} {XPCAS VBP VCP VBNR VCN VIN VB VDD VDD dm_cascode_p_6x6x6x6x6_vb2s2_cc_r4_d1}}}

test study-broken-ports {the broken block has the ports the return deck's instance gives it} -body {
    set text [dm::startup_study::broken [dm::startup_study::block_text $study_test::block none]]
    set head [lsearch -inline -glob [split $text \n] ".subckt bmref *"]
    set inst [lsearch -inline -glob [split [study_test::slurp $study_test::return_deck] \n] "Xdut *"]
    list [expr {[llength $head] - 2}] [expr {[llength $inst] - 2}]
} -result {8 8}

test study-broken-no-head {a block without its subcircuit line fails} -body {
    set text [string map {" IOUT4 VSSU\n" " IOUT4 VSSU2\n"} [study_test::slurp $study_test::block]]
    study_test::failure {dm::startup_study::broken $text}
} -result {block: no line '.subckt bmref VDD VSS IOUT1 IOUT2 IOUT3 IOUT4 VSSU'}

test study-broken-no-mirror {a block whose PMOS mirror has other nets fails} -body {
    set text [string map {"XPCAS VBP VCP VBN VCN" "XPCAS VBP VCP VCN VBN"} [study_test::slurp $study_test::block]]
    study_test::failure {dm::startup_study::broken $text}
} -result {block: no line 'XPCAS VBP VCP VBN VCN VIN VB VDD VDD ...'}

# the deck

test study-deck-supply {the header, the cells and the guard follow the title, and the supply line is replaced} -body {
    set lines [split [dm::startup_study::deck_text $study_test::deck "Vdd vdd 0 dc {vdd}" {HEAD1 HEAD2} {CELL}] \n]
    set guard [file join $study_test::root benches guard.spice]
    list [lindex $lines 0] [lrange $lines 1 4] [lsearch -all -inline -glob $lines "Vdd *"] \
        [expr {[lindex $lines 5] eq [lindex [split [study_test::slurp $study_test::deck] \n] 1]}] \
        [expr {[lindex $lines 4] eq ".include $guard"}]
} -result [list "startup: each bmref output's settling after a supply ramp from 0 V, and the start-up's current through VSSU" \
    [list HEAD1 HEAD2 ".include CELL" ".include [file join $study_test::root benches guard.spice]"] \
    [list "Vdd vdd 0 dc {vdd}"] 1 1]

test study-deck-own-supply {no supply given keeps the deck's own ramp} -body {
    lsearch -all -inline -glob [split [dm::startup_study::deck_text $study_test::deck "" {} {}] \n] "Vdd *"
} -result {{Vdd vdd 0 dc {vdd} pwl(0 0 {tramp} {vdd})}}

test study-deck-dip {a dip's supply line goes into the deck} -body {
    lassign [dm::startup_study::dip_supply 0.5 1m 10u] supply end
    lsearch -all -inline -glob [split [dm::startup_study::deck_text $study_test::deck $supply {} {}] \n] "Vdd *"
} -result {{Vdd vdd 0 dc {vdd} pwl(0 0 1e-05 {vdd} 0.00021 {vdd} 0.00022 0.5 0.00122 0.5 0.00123 {vdd})}}

test study-deck-no-supply {a deck without its supply line fails where a supply is given} -body {
    set p [study_test::file_with $study_test::deck nosupply {"Vdd vdd 0 dc" "Vdd vdd 0dc"}]
    string map [list $p DECK] [study_test::failure [list dm::startup_study::deck_text $p "Vdd vdd 0 dc {vdd}" {} {}]]
} -result {DECK: no supply line 'Vdd vdd 0 ...'}

foreach {tname line} {
    lib {.lib /nonexistent/nokit/sky130.lib.spice tt}
    include {.include /nonexistent/cells.spice}
    inc {.inc /nonexistent/cells.spice}
    temp {.temp -40}
    temp-upper {.TEMP 125}
} {
    test study-deck-own-$tname "a deck with a line '$line' of its own fails" -body {
        set p [study_test::file_with $study_test::deck own$tname [list "Vsu vssu 0 0\n" "Vsu vssu 0 0\n$line\n"]]
        string map [list $p DECK] [study_test::failure [list dm::startup_study::deck_text $p "" {} {}]]
    } -result "DECK: a line of its own sets models, temperature or cells: $line"
}

test study-deck-no-guard {a deck with no guard.spice beside it fails} -body {
    set p [study_test::written noguard startup.sp [study_test::slurp $study_test::deck]]
    set guard [file join [file dirname $p] guard.spice]
    string map [list $guard GUARD] [study_test::failure [list dm::startup_study::deck_text $p "" {} {}]]
} -result {GUARD: not readable (dead-output guard)}

test study-deck-missing {a missing deck fails} -body {
    study_test::failure {dm::startup_study::deck_text /nonexistent/startup.sp "" {} {}}
} -result {/nonexistent/startup.sp: not readable (start-up deck)}

# times and dips

foreach {tname text due} {
    10u 10u 10e-6
    1m 1m 1e-3
    2u 2u 2e-6
    5m 5m 5e-3
    100n 100n 100e-9
    bare 10 10.0
    point .5u 0.5e-6
} {
    test study-seconds-$tname "$text is $due s" -body {
        study_test::near [dm::startup_study::seconds $text] $due
    } -result 1
}

foreach {tname text} {
    exponent 1e-6
    meg 1meg
    upper 10U
    word ten
    empty {}
    two-points 1.2.3u
    point .
    negative -1m
} {
    test study-seconds-refused-$tname "'$text' is refused" -body {
        study_test::failure {dm::startup_study::seconds $text}
    } -result "time '$text' is not a number with m, u or n"
}

test study-dip {0.5 V held 1 ms, back in 10 us: up 0 to 10 us, down 210 to 220 us, held to 1220 us, up at 1230 us} -body {
    lassign [dm::startup_study::dip_supply 0.5 1m 10u] line end
    regexp {pwl\((.*)\)} $line -> pairs
    set times [lmap {t v} $pairs {expr {$t * 1e6}}]
    list [lmap t $times {format %.6f $t}] [lmap {t v} $pairs {set v}] [study_test::near $end 1230e-6] \
        [string match "Vdd vdd 0 dc {vdd} pwl(*" $line]
} -result {{0.000000 10.000000 210.000000 220.000000 1220.000000 1230.000000} {0 vdd vdd 0.5 0.5 vdd} 1 1}

test study-dip-return {a return of 1 ms and a hold of 5 ms move the last two points} -body {
    lassign [dm::startup_study::dip_supply 0.8 5m 1m] line end
    list [format %.6f [expr {$end * 1e6}]] [regexp {0\.8 0\.00522 0\.8 0\.00622 \{vdd\}\)$} $line]
} -result {6220.000000 1}

test study-dip-garbled {a garbled hold fails} -body {
    study_test::failure {dm::startup_study::dip_supply 0.5 1ms 10u}
} -result {time '1ms' is not a number with m, u or n}

# DC states of the return curve

test study-states-stable {returned above forced, then below: one stable state at 2 uA} -body {
    set s [dm::startup_study::states [study_test::curve {1.0 2.0 4.0 2.0}]]
    list [llength $s] [study_test::near [lindex $s 0 0] 2.0] [lindex $s 0 1]
} -result {1 1 1}

test study-states-unstable {returned below forced, then above: one unstable state at 2 uA} -body {
    set s [dm::startup_study::states [study_test::curve {1.0 0.5 4.0 8.0}]]
    list [llength $s] [study_test::near [lindex $s 0 0] 2.0] [lindex $s 0 1]
} -result {1 1 0}

# Between 1 uA (returned 3 uA) and 9 uA (returned 1 uA) log(returned / forced) falls from ln 3 to -2 ln 3, a third
# of the way on log(forced), so the state is at 9^(1/3) uA; between 9 uA and 81 uA it goes from -2 ln 3 to 2 ln 3,
# half way, at 27 uA.
test study-states-stable-first {a stable state at 9^(1/3) uA under an unstable one at 27 uA} -body {
    set s [dm::startup_study::states [study_test::curve {1.0 3.0 9.0 1.0 81.0 729.0}]]
    list [llength $s] [study_test::near [lindex $s 0 0] [expr {pow(9.0, 1.0 / 3)}]] [lindex $s 0 1] \
        [study_test::near [lindex $s 1 0] 27.0] [lindex $s 1 1]
} -result {2 1 1 1 0}

test study-states-unstable-first {an unstable state at 9^(1/3) uA under a stable one at 27 uA} -body {
    set s [dm::startup_study::states [study_test::curve {1.0 0.333333333333333333 9.0 81.0 81.0 9.0}]]
    list [llength $s] [study_test::near [lindex $s 0 0] [expr {pow(9.0, 1.0 / 3)}]] [lindex $s 0 1] \
        [study_test::near [lindex $s 1 0] 27.0] [lindex $s 1 1]
} -result {2 1 0 1 1}

test study-states-hand {the stable state against a hand figure, 2.0800838 uA} -body {
    set s [dm::startup_study::states [study_test::curve {1.0 3.0 9.0 1.0}]]
    expr {abs([lindex $s 0 0] - 2.0800838) < 1e-6}
} -result 1

test study-states-on-point {a point where the currents are equal is one state, at that point} -body {
    set s [dm::startup_study::states [study_test::curve {1.0 2.0 2.0 2.0 4.0 2.0}]]
    list [llength $s] [study_test::near [lindex $s 0 0] 2.0] [lindex $s 0 1]
} -result {1 1 1}

test study-states-on-point-rising {a rising curve through a point of equal currents is one unstable state} -body {
    set s [dm::startup_study::states [study_test::curve {1.0 0.5 2.0 2.0 4.0 8.0}]]
    list [llength $s] [study_test::near [lindex $s 0 0] 2.0] [lindex $s 0 1]
} -result {1 1 0}

test study-states-none {a curve that never crosses has no state} -body {
    dm::startup_study::states [study_test::curve {1.0 2.0 4.0 5.0 16.0 17.0}]
} -result {}

test study-states-one-point {one point fails} -body {
    study_test::failure {dm::startup_study::states [study_test::curve {1.0 2.0}]}
} -result {return curve: 1 points, at least 2 due}

test study-states-no-point {no point fails} -body {
    study_test::failure {dm::startup_study::states {}}
} -result {return curve: 0 points, at least 2 due}

# the start-up's release under the working state at 20 uA

set study_test::forced {1.0 2.0 4.0 8.0 16.0 32.0}

foreach {tname isu due} {
    early {100.0 10.0 0.5 0.2 0.1 5000.0} 2.0
    late {100.0 50.0 45.0 0.2 0.1 5000.0} 8.0
    again {0.1 0.1 200.0 0.1 0.1 0.1} 8.0
    at-limit {100.0 50.0 40.0 0.0 0.0 0.0} 4.0
    past-limit {100.0 50.0 40.04 0.0 0.0 0.0} 8.0
    last-only {100.0 100.0 100.0 100.0 0.0 0.0} 16.0
} {
    test study-release-$tname "isu $isu nA at $study_test::forced uA releases at $due uA" -body {
        dm::startup_study::release [study_test::leaking $study_test::forced $isu] 20.0
    } -result $due
}

test study-release-base {the start-up's current at the last point under the state is the base} -body {
    dm::startup_study::release [study_test::leaking $study_test::forced {1000.0 30.5 10.5 10.5 10.5 0.0}] 20.0
} -result 2.0

test study-release-below-all {a state under every point fails} -body {
    study_test::failure {dm::startup_study::release [study_test::leaking $study_test::forced {1 1 1 1 1 1}] 0.5}
} -result {release: no point under the state at 0.5 uA}

# the greatest t90

foreach {tname values due} {
    first {3.0 1.0 2.0 0.5} {3.0 IOUT1}
    last {0.5 1.0 2.0 3.0} {3.0 IOUT4}
    inside {0.5 3.0 2.0 1.0} {3.0 IOUT2}
    tie {1.0 3.0 3.0 1.0} {3.0 IOUT2}
    all-equal {0 0 0 0} {0 IOUT1}
} {
    test study-greatest-$tname "the greatest of $values" -body {
        dm::startup_study::greatest $values {IOUT1 IOUT2 IOUT3 IOUT4}
    } -result $due
}

test study-greatest-empty {no value fails} -body {
    study_test::failure {dm::startup_study::greatest {} {}}
} -result {greatest: 0 values, 0 keys}

test study-greatest-short {fewer values than keys fails} -body {
    study_test::failure {dm::startup_study::greatest {1.0 2.0 3.0} {IOUT1 IOUT2 IOUT3 IOUT4}}
} -result {greatest: 3 values, 4 keys}

test study-greatest-long {more values than keys fails} -body {
    study_test::failure {dm::startup_study::greatest {1.0 2.0 3.0 4.0 5.0} {IOUT1 IOUT2 IOUT3 IOUT4}}
} -result {greatest: 5 values, 4 keys}

# the logs of a start-up run

test study-result-good {a good run gives its four t90 in port order, isu and no note} -body {
    study_test::fake good [study_test::log [study_test::figures {11.2781 0 3.5 12.0} 0.00271856]]
    dm::startup_study::result good
} -result {status done t90 {11.2781 0 3.5 12.0} isu 0.00271856 notes {}}

test study-result-notes {a run that ends off its reference is read with its note} -body {
    set lines [list "startup_off: IOUT2 ends the run more than 10 % from its reference" \
        {*}[study_test::figures {0 1200 0 0} 12.5]]
    study_test::fake off [study_test::log $lines]
    dm::startup_study::result off
} -result {status done t90 {0 1200 0 0} isu 12.5 notes startup_off}

test study-result-solver-notes {the solver's notes on stderr are quiet} -body {
    set err [join {"Note: Starting dynamic gmin stepping" "Warning: Dynamic gmin stepping failed"
        "Note: Starting source stepping" "Note: Source stepping completed" ""} \n]
    study_test::fake solver [study_test::log [study_test::figures {1 2 3 4} 5]] $err
    dict get [dm::startup_study::result solver] status
} -result done

test study-result-t90-missing {a run with one t90 missing fails} -body {
    study_test::fake short [study_test::log [study_test::figures {1 2 3} 5]]
    study_test::failure {dm::startup_study::result short}
} -result {short: 3 t90 and 1 isu figures, 4 and 1 due}

test study-result-isu-twice {a run with two isu figures fails} -body {
    study_test::fake twice [study_test::log [concat [study_test::figures {1 2 3 4} 5] {"isu_na = 6"}]]
    study_test::failure {dm::startup_study::result twice}
} -result {twice: 4 t90 and 2 isu figures, 4 and 1 due}

test study-result-no-figure {a run that exits 0 with no figure fails} -body {
    study_test::fake nofigure [study_test::log {}]
    study_test::failure {dm::startup_study::result nofigure}
} -result {nofigure: 0 t90 and 0 isu figures, 4 and 1 due}

test study-result-unknown-figure {a figure the deck does not print fails} -body {
    study_test::fake unknown [study_test::log [concat [study_test::figures {1 2 3 4} 5] {"t50_us = 1"}]]
    study_test::failure {dm::startup_study::result unknown}
} -result {unknown: figure t50_us is none of t90_us isu_na selftest_na}

test study-result-garbled {a garbled t90 line leaves the run unread} -body {
    study_test::fake garbled [study_test::log [lreplace [study_test::figures {1 2 3 4} 5] 2 2 "t90_us = 2.0.1"]]
    dm::startup_study::result garbled
} -result {status unread reason {stdout.log line 15 not parsed: t90_us = 2.0.1} notes {}}

test study-result-stderr {a stderr line outside the quiet list leaves the run unread} -body {
    study_test::fake stderr [study_test::log [study_test::figures {1 2 3 4} 5]] "Error: no such vector i(vo5)\n"
    dm::startup_study::result stderr
} -result {status unread reason {ngspice wrote to stderr: Error: no such vector i(vo5)} notes {}}

test study-result-exit {a non-zero exit with a note is failed, with the note} -body {
    set lines {"selftest_na = 10" "startup_selftest: VSSU reads 10 nA with 1 uA drawn from it, 1000 nA within 1 % due"}
    study_test::fake exit [study_test::log $lines] "" 1
    dm::startup_study::result exit
} -result {status failed rc 1 notes startup_selftest}

test study-result-exit-no-log {a non-zero exit without a log is failed, with no note} -body {
    set folder [study_test::fake nolog "" "" 1]
    file delete [file join $folder stdout.log]
    dm::startup_study::result nolog
} -result {status failed rc 1 notes {}}

test study-result-no-run {a run the study did not start fails} -body {
    set dm::unit_study::runs {}
    study_test::failure {dm::startup_study::result window_ramp10u_tt}
} -result {window_ramp10u_tt: no such run}

# the logs of a return run

# return figure lines of the pairs of forced current and returned current, isu 1 nA
proc study_test::return_lines {pairs} {
    set lines {}
    foreach {f r} $pairs {lappend lines "forced_ua = $f" "returned_ua = $r" "isu_na = 1"}
    return $lines
}

test study-return-good {a return run gives its records in order and its notes} -body {
    set lines [study_test::return_lines {0.001 0.002 0.00133352 0.0015}]
    lappend lines "return_false: no figure at 1.77828e-09 A" {*}[study_test::return_lines {0.00237137 0.002}]
    study_test::fake return [study_test::log $lines startup_return]
    set r [dm::startup_study::return_result return]
    list [dict get $r status] [lmap rec [dict get $r records] {dict get $rec forced_ua}] [dict get $r notes]
} -result {done {0.001 0.00133352 0.00237137} return_false}

test study-return-order {a return run with its forced currents out of order fails} -body {
    study_test::fake return_order [study_test::log [study_test::return_lines {0.00133352 0.002 0.001 0.0015}] \
        startup_return]
    study_test::failure {dm::startup_study::return_result return_order}
} -result {return_order: forced current 0.001 uA after 0.00133352 uA}

test study-return-equal {a return run with a forced current twice fails} -body {
    study_test::fake return_equal [study_test::log [study_test::return_lines {0.001 0.002 0.001 0.0015}] \
        startup_return]
    study_test::failure {dm::startup_study::return_result return_equal}
} -result {return_equal: forced current 0.001 uA after 0.001 uA}

test study-return-short {a record short of a figure leaves the run unread} -body {
    set lines [lrange [study_test::return_lines {0.001 0.002 0.00133352 0.0015}] 0 end-1]
    study_test::fake return_short [study_test::log $lines startup_return]
    dm::startup_study::return_result return_short
} -result {status unread reason {last record ends after 2 of 3 figures}}

test study-return-exit {a return run that exits 1 is unread} -body {
    set folder [study_test::fake return_exit [study_test::log {} startup_return] "" 1]
    string map [list $folder DIR] [dm::startup_study::return_result return_exit]
} -result {status unread reason {ngspice exit code 1 (see DIR/stdout.log, stderr.log)}}

# the logs of a psrr run

test study-psrr-good {the four figures of a psrr run in port order} -body {
    set lines {"psrr_10k_db = 52.47" "psrr_10k_db = 52.48" "psrr_10k_db = 52.5" "psrr_10k_db = 52.46"}
    study_test::fake psrr [study_test::log $lines psrr]
    dm::startup_study::psrr_result psrr
} -result {psrr {52.47 52.48 52.5 52.46} notes {}}

test study-psrr-dead {a dead output's note and three figures fail} -body {
    set lines {"psrr_10k_db = 52.47" "psrr_dead: IOUT2 carries under the guard current, no figure" "psrr_10k_db = 52.5"
        "psrr_10k_db = 52.46"}
    study_test::fake psrr_dead [study_test::log $lines psrr]
    study_test::failure {dm::startup_study::psrr_result psrr_dead}
} -result {psrr_dead: 3 psrr figures, 4 due}

test study-psrr-other-figure {a figure of another name fails} -body {
    set lines {"psrr_10k_db = 52.47" "psrr_10k_db = 52.48" "psrr_10k_db = 52.5" "psrr_10_db = 53.6"}
    study_test::fake psrr_other [study_test::log $lines psrr]
    study_test::failure {dm::startup_study::psrr_result psrr_other}
} -result {psrr_other: figure psrr_10_db}

test study-psrr-stderr {a stderr line outside the quiet list fails} -body {
    set lines {"psrr_10k_db = 52.47" "psrr_10k_db = 52.48" "psrr_10k_db = 52.5" "psrr_10k_db = 52.46"}
    study_test::fake psrr_stderr [study_test::log $lines psrr] "Error: no such vector i(vo5)\n"
    study_test::failure {dm::startup_study::psrr_result psrr_stderr}
} -result {psrr_stderr: ngspice wrote to stderr: Error: no such vector i(vo5)}

# the candidates' units

foreach {candidate due} {window 2 well_vdd 2 vbp_well_vdd 2 pullup 35 latch 29 kick 0} {
    test study-units-$candidate "the $candidate candidate draws $due units" -body {
        dm::startup_study::units [file join $study_test::candidates $candidate.spice]
    } -result $due
}

# one start-up run of the window candidate at tt after the 10 us ramp

test study-run-window-tt {the study's deck of the window at tt runs and is read, within row 6} -body {
    set c [dm::startup_study::corners $study_test::limits]
    set block [study_test::spit [file join $study_test::runs blocks window.spice] \
        [dm::startup_study::block_text $study_test::block [file join $study_test::candidates window.spice]]]
    set cells [lsearch -all -inline -not -exact [dm::bmref_hand::cell_files $study_test::toml] $study_test::block]
    set text [dm::startup_study::deck_text $study_test::deck "" \
        [concat [dm::startup_study::header $c tt $study_test::kit] {".param tramp=10u"}] [concat [list $block] $cells]]
    set dm::unit_study::runs {}
    set dm::unit_study::jobs 1
    dm::unit_study::run_all [list [dm::startup_study::job window_ramp10u_tt $text]]
    set r [dm::startup_study::result window_ramp10u_tt]
    list [dict get $r status] [llength [dict get $r t90]] [lmap t [dict get $r t90] {expr {$t <= 20}}] \
        [expr {[dict get $r isu] <= 100}] [dict get $r notes] \
        [string match $study_test::runs/* [dict get $dm::unit_study::runs window_ramp10u_tt dir]]
} -result {done 4 {1 1 1 1} 1 {} 1}

cleanupTests
