# tests/resarray_value.test: sizing/resarray_value.tcl, the resistor array's values and ratios from an extracted
# netlist against rs l / w. Fed hand-written netlists in tests/fixtures/resarray_value/; two tests run ngspice.
package require tcltest 2.5
namespace import -force ::tcltest::*

namespace eval rv_test {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable fixtures [file join $root tests fixtures resarray_value]
    variable tmp [file join $root build run tests resarray-value]
    variable cell dm_resarray_1s1x1s2_id_r1_d1
}
source [file join $rv_test::root tech grid.tcl]
source [file join $rv_test::root sizing resarray_value.tcl]

proc rv_test::write {name text} {
    variable tmp
    file mkdir $tmp
    set path [file join $tmp $name]
    set f [open $path w]
    puts -nonewline $f $text
    close $f
    return $path
}

# the plain fixture with one line changed
proc rv_test::variant {name from to} {
    variable fixtures
    set f [open [file join $fixtures plain.spice]]
    set text [read $f]
    close $f
    if {[string first $from $text] < 0} { error "plain.spice holds no '$from'" }
    return [write $name [string map [list $from $to] $text]]
}

# compare's verdicts {what err ok} with errors rounded to 0.01 %
proc rv_test::verdicts {values hands} {
    lassign [dm::resarray_value::compare $values $hands 5.0] rows worst ok
    list [lmap r $rows {list [lindex $r 0] [format %.2f [lindex $r 3]] [lindex $r 4]}] \
        [list [lindex $worst 0] [format %.2f [lindex $worst 3]]] $ok
}

# the script run as a command, each in its own run folder: {exit-code output}
proc rv_test::main {name args} {
    variable root
    variable tmp
    set code [catch {exec tclsh [file join $root sizing resarray_value.tcl] {*}$args -run [file join $tmp $name] \
        2>@1} out opts]
    set status 0
    if {$code} {
        set ec [dict get $opts -errorcode]
        set status [expr {[lindex $ec 0] eq "CHILDSTATUS" ? [lindex $ec 2] : "error:[lindex $ec 0]"}]
    }
    return [list $status $out]
}

test rv-compare-just-past-the-limit {5.01 % either way fails, 4.99 % passes} -body {
    rv_test::verdicts {105.01 94.99 104.99 95.01} {100 100 100 100}
} -result {{{R1 5.01 0} {R2 -5.01 0} {R3 4.99 1} {R4 -4.99 1} {R2/R1 -9.54 0} {R3/R1 -0.02 1} {R4/R1 -9.52 0}} {R2/R1 -9.54} 0}

test rv-compare-ratio-past-the-limit {each value within 5 %, their ratio 5.36 % off: the ratio fails} -body {
    rv_test::verdicts {97 204.4} {100 200}
} -result {{{R1 -3.00 1} {R2 2.20 1} {R2/R1 5.36 0}} {R2/R1 5.36} 0}

test rv-compare-ratio-just-within {R1 exact, R2 4.99 % high: value and ratio pass} -body {
    rv_test::verdicts {100 209.98} {100 200}
} -result {{{R1 0.00 1} {R2 4.99 1} {R2/R1 4.99 1}} {R2 4.99} 1}

test rv-compare-worst-both-orders {the worst row is the largest error, whichever resistor holds it} -body {
    list [lindex [rv_test::verdicts {100 203 396} {100 200 400}] 1] [lindex [rv_test::verdicts {100 198 406} {100 200 400}] 1]
} -result {{R2 1.50} {R3 1.50}}

test rv-compare-garbled-value {a value that is no positive number fails} -body {
    dm::resarray_value::compare {10843.1 abc} {10227 20454}
} -returnCodes error -result {compare: R2: 'abc' is not a positive number}

test rv-compare-missing-value {fewer values than resistors fails} -body {
    dm::resarray_value::compare {10843.1} {10227 20454}
} -returnCodes error -result {compare: 1 values against 2 hand values}

test rv-cell-pattern {resistors, rows and dummies from the cell name} -body {
    dm::resarray_value::cell_pattern dm_resarray_1s1x1s2x1s4_id_r1_d2
} -result {resistors {{1 1} {1 2} {1 4}} rows 1 dummies 2}

test rv-cell-pattern-refused {a name that is no resistor array fails} -body {
    dm::resarray_value::cell_pattern dm_mirror_n_1x2_cc_r3_d1
} -returnCodes error -match glob -result {-cell 'dm_mirror_n_1x2_cc_r3_d1': not a resistor array cell name*}

test rv-netlist-read {the plain fixture: ports, five units, one length} -body {
    dm::resarray_value::read_netlist [file join $rv_test::fixtures plain.spice] $rv_test::cell
} -result {{R1A R1B R2A R2B B} 5 7.21}

test rv-netlist-missing {a missing netlist fails} -body {
    dm::resarray_value::read_netlist [file join $rv_test::fixtures none.spice] $rv_test::cell
} -returnCodes error -match glob -result {*/none.spice: not readable (netlist)}

test rv-netlist-garbled-length {a unit line with a garbled length fails} -body {
    dm::resarray_value::read_netlist [rv_test::variant garbled.spice {X2 R1A R1B B sky130_fd_pr__res_xhigh_po_1p41 l=7.21} \
        {X2 R1A R1B B sky130_fd_pr__res_xhigh_po_1p41 l=7.2.1}] $rv_test::cell
} -returnCodes error -match glob -result {*/garbled.spice: line 6 not parsed: X2 R1A R1B B sky130_fd_pr__res_xhigh_po_1p41 l=7.2.1}

test rv-netlist-other-device {a device other than the resistor unit fails} -body {
    dm::resarray_value::read_netlist [rv_test::variant mos.spice {Cw1 R2A B 5e-15} \
        {X9 R2A B B B sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4}] $rv_test::cell
} -returnCodes error -match glob -result {*/mos.spice: line 10 not parsed: X9 R2A B B B sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4}

test rv-netlist-no-ends {a netlist cut short fails} -body {
    dm::resarray_value::read_netlist [rv_test::variant cut.spice ".ends\n" ""] $rv_test::cell
} -returnCodes error -match glob -result {*/cut.spice: .subckt dm_resarray_1s1x1s2_id_r1_d1 has no .ends}

test rv-netlist-other-cell {a netlist of another cell fails} -body {
    dm::resarray_value::read_netlist [file join $rv_test::fixtures plain.spice] dm_resarray_1s2x1s2_cc_r2_d1
} -returnCodes error -match glob -result {*/plain.spice: line 3 before .subckt dm_resarray_1s2x1s2_cc_r2_d1: .subckt dm_resarray_1s1x1s2_id_r1_d1 *}

test rv-kit-rs {the kit's sheet resistance of res_xhigh_po} -body {
    dm::resarray_value::kit_rs [file join $::env(PDK_ROOT) sky130A libs.tech combined continuous parameters_res_nom.spice] \
        sw_sky130_fd_pr__res_xhigh_po_rs
} -result 2000.0

test rv-kit-rs-missing {a missing parameter file fails} -body {
    dm::resarray_value::kit_rs [file join $rv_test::tmp none.spice] sw_sky130_fd_pr__res_xhigh_po_rs
} -returnCodes error -match glob -result {*/none.spice: not readable (kit parameters)}

test rv-kit-rs-garbled {a sheet resistance not in the kit's form fails} -body {
    dm::resarray_value::kit_rs [rv_test::write rs.spice ".param sw_sky130_fd_pr__res_xhigh_po_rs = {2k+corner_factor*0.0}\n"] \
        sw_sky130_fd_pr__res_xhigh_po_rs
} -returnCodes error -match glob -result {*/rs.spice: sw_sky130_fd_pr__res_xhigh_po_rs not in the form {value+corner_factor*0.0}: *}

test rv-kit-rs-absent {a file that does not set the parameter fails} -body {
    dm::resarray_value::kit_rs [rv_test::write rs0.spice ".param sw_sky130_fd_pr__res_high_po_rs = {325.0+corner_factor*0.0}\n"] \
        sw_sky130_fd_pr__res_xhigh_po_rs
} -returnCodes error -match glob -result {*/rs0.spice: sw_sky130_fd_pr__res_xhigh_po_rs is set 0 times}

test rv-leaf-body {the unit's drawn body from leaf/dm_runit.mag} -body {
    dm::resarray_value::leaf_body [file join $rv_test::root leaf dm_runit.mag]
} -result {1.41 7.05}

test rv-leaf-no-body {a leaf cell without a resistor body fails} -body {
    dm::resarray_value::leaf_body [file join $rv_test::root leaf dm_ptap_corner.mag]
} -returnCodes error -match glob -result {*/dm_ptap_corner.mag: 0 xpolyres rectangles, not one}

test rv-kit-length {the kit's extraction adds 0.16 um to a res_xhigh_po_1p41 body} -body {
    dm::resarray_value::kit_l_extra [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.tech] \
        sky130_fd_pr__res_xhigh_po_1p41
} -result 0.16

test rv-kit-length-absent {a tech file without the device line fails} -body {
    dm::resarray_value::kit_l_extra [rv_test::write tech.tech "device rsubcircuit other uhrpoly \\\n\txpc l=l+0.16\n"] \
        sky130_fd_pr__res_xhigh_po_1p41
} -returnCodes error -match glob -result {*/tech.tech: no single device line of sky130_fd_pr__res_xhigh_po_1p41 with l=l+X}

test rv-run-figure-missing {a run that prints no figure for R2 fails} -setup {
    set dir [file join $rv_test::tmp logs-missing]
    file mkdir $dir
    rv_test::write logs-missing/stdout.log "r1_ohm = 1.069880000e+04\n"
    rv_test::write logs-missing/stderr.log ""
} -body {
    dm::resarray_value::measured $dir 0 2
} -returnCodes error -match glob -result {*/stdout.log: no figure r2_ohm}

test rv-run-figure-garbled {a run whose figure is garbled fails} -setup {
    set dir [file join $rv_test::tmp logs-garbled]
    file mkdir $dir
    rv_test::write logs-garbled/stdout.log "r1_ohm = 1.069880000e+04\nr2_ohm = 2.1397.6e+04\n"
    rv_test::write logs-garbled/stderr.log ""
} -body {
    dm::resarray_value::measured $dir 0 2
} -returnCodes error -result {stdout.log line 2 not parsed: r2_ohm = 2.1397.6e+04}

test rv-run-stderr {a run that wrote to stderr fails} -setup {
    set dir [file join $rv_test::tmp logs-stderr]
    file mkdir $dir
    rv_test::write logs-stderr/stdout.log "r1_ohm = 1.069880000e+04\nr2_ohm = 2.139760000e+04\n"
    rv_test::write logs-stderr/stderr.log "Error: no such vector v2#branch\n"
} -body {
    dm::resarray_value::measured $dir 0 2
} -returnCodes error -result {ngspice wrote to stderr: Error: no such vector v2#branch}

test rv-main-wrong-ports {a netlist whose ports are not R1A R1B R2A R2B B fails before any run} -body {
    lassign [rv_test::main ports -cell $rv_test::cell -netlist [rv_test::variant ports.spice "R2B B\n" "R2B SUB\n"]] status out
    list $status [regexp -inline -line {^resarray_value: FAIL: .*$} $out] [file exists [file join $rv_test::tmp ports]]
} -match glob -result {1 {{resarray_value: FAIL: */ports.spice: .subckt dm_resarray_1s1x1s2_id_r1_d1 ports 'R1A R1B R2A R2B SUB', not 'R1A R1B R2A R2B B'}} 0}

test rv-main-unit-missing {a netlist one unit short fails before any run} -body {
    lassign [rv_test::main short -cell $rv_test::cell -netlist [rv_test::variant short.spice "X4 B B B sky130_fd_pr__res_xhigh_po_1p41 l=7.21\n" ""]] status out
    list $status [regexp -inline -line {^resarray_value: FAIL: .*$} $out]
} -match glob -result {1 {{resarray_value: FAIL: */short.spice: 4 units of sky130_fd_pr__res_xhigh_po_1p41, not 5}}}

# The kit's model puts rs (leff / weff) plus two heads in a unit: about 10.70 kOhm, 4.6 % over rs l / w.
test rv-main-plain {ngspice on the plain fixture: both values about 4.6 % over rs l / w, the ratio exact} -body {
    lassign [rv_test::main plain -cell $rv_test::cell -netlist [file join $rv_test::fixtures plain.spice]] status text
    list $status [regexp -all -inline -line {^(?:value|ratio) .*$} $text] [regexp -inline -line {^result .*$} $text]
} -result {0 {{value R1     extracted 10698.5 ohm hand 10227.0 ohm error +4.61 % pass} {value R2     extracted 21396.9 ohm hand 20453.9 ohm error +4.61 % pass} {ratio R2/R1  extracted 2.00000 hand 2.00000 error +0.00 % pass}} {{result PASS}}}

test rv-main-wired {ngspice on the wired fixture: R1 200 ohm higher fails, the ratio holds} -body {
    lassign [rv_test::main wired -cell $rv_test::cell -netlist [file join $rv_test::fixtures wired.spice]] status text
    list $status [regexp -all -inline -line {^(?:value|ratio|worst) .*$} $text] [regexp -inline -line {^result .*$} $text]
} -result {1 {{value R1     extracted 10898.5 ohm hand 10227.0 ohm error +6.57 % FAIL} {value R2     extracted 21396.9 ohm hand 20453.9 ohm error +4.61 % pass} {ratio R2/R1  extracted 1.96330 hand 2.00000 error -1.84 % pass} {worst R1 +6.57 % (limit 5 %)}} {{result FAIL}}}

file delete -force $rv_test::tmp
cleanupTests
