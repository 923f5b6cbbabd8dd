package require tcltest 2.5
namespace import -force ::tcltest::*

source [file join [file dirname [file normalize [info script]]] .. sizing parasitics.tcl]

namespace eval parasitics_test {
    variable netlist {
* bmref, extracted by Magic
.subckt bmref VDD VSS IOUT1 IOUT2 IOUT3 IOUT4 VSSU
X1 vbn__label0xt7 vbn__label0xt5 VSS__label9xt153 VSS__label9xt152 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
X2 vbn__label0xt6 vbn VSS__label9xt156 VSS__label9xt152 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
X3 nd2__label6xt2 vbn__label0xt12 nrs__label7xt0 VSS__label9xt151 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
X4 net_143_275_92_19__a_1t0 VSS__label9xt1 VSS__label9xt0 sky130_fd_pr__res_xhigh_po_1p41 l=7.21
X5 VSS__label9xt19 net_128_555_92_19 VSS__label9xt2 sky130_fd_pr__res_xhigh_po_1p41 l=7.21
X6 net_137_755_92_19__a_2t0 VSS__label9xt16 VSS__label9xt3 sky130_fd_pr__res_xhigh_po_1p41 l=7.21
X7 VSS__label9xt13 VSS__label9xt14 VSS__label9xt4 sky130_fd_pr__res_xhigh_po_1p41 l=7.21
X8 nrs__label7xt3 net_124_875_92_19__a_3t0 VSS__label9xt5 sky130_fd_pr__res_xhigh_po_1p41 l=7.21
Rw0 nrs nrs__label7xt3 450.9
Rw1 VSS VSS__label9xt1 2.5
Rw2 net_124_875_92_19 net_124_875_92_19__a_3t0 33.1
Rw3 vss__label9xt1 nrs__label7xt0 7.0
.ends bmref
}

    proc failure {script} {
        if {[catch {uplevel 1 $script} msg opts]} {
            return [list [dict get $opts -errorcode] $msg]
        }
        return "no failure: $msg"
    }
}

test parasitics-net-of {pieces name their labelled net, string links and cell nets their own} -body {
    lmap n {VSS__label9xt153 nrs vbn__label0xt7 net_124_875_92_19__a_3t0 xpcas_x3__a_3729_19394t1 IOUT1} {
        dm::parasitics::net_of $n
    }
} -result {vss nrs vbn string xpcas_x3 iout1}

test parasitics-nodes {M1's two diode units and the three strings' bottom ends, either terminal order} -body {
    dm::parasitics::nodes $parasitics_test::netlist
} -result {{VSS__label9xt153 VSS__label9xt156} {{VSS__label9xt1 net_143_275_92_19__a_1t0} {VSS__label9xt19 net_128_555_92_19} {VSS__label9xt16 net_137_755_92_19__a_2t0}}}

test parasitics-nodes-no-m1 {a netlist with one unit of M1 fails} -body {
    parasitics_test::failure {dm::parasitics::nodes [string map {"X2 vbn__label0xt6 vbn" "X2 vbn__label0xt6 vcn"} $parasitics_test::netlist]}
} -result {{DM FAIL} {1 units of M1 (drain and gate on VBN) in the extracted netlist, 2 due}}

test parasitics-nodes-string-missing {a netlist with two strings of Rs fails} -body {
    parasitics_test::failure {dm::parasitics::nodes [string map {"X6 net_137_755_92_19__a_2t0 VSS__label9xt16" "X6 net_137_755_92_19__a_2t0 net_1"} $parasitics_test::netlist]}
} -result {{DM FAIL} {2 bottom ends of Rs's strings in the extracted netlist, 3 due}}

test parasitics-delta-weights {each string counts by the voltage across its bottom unit, in either order} -body {
    list [dm::parasitics::delta {1.0e-3 1.2e-3} {{0.2e-3 40e-3} {0.8e-3 10.6e-3}}] \
        [dm::parasitics::delta {1.2e-3 1.0e-3} {{0.8e-3 10.6e-3} {0.2e-3 40e-3}}]
} -match regexp -result {^0\.00078145\d* 0\.00078145\d*$}

test parasitics-delta-sign {M1's source under Rs's bottom gives a negative delta} -body {
    format %.6f [dm::parasitics::delta {0.1e-3 0.1e-3} {{0.5e-3 10.5e-3}}]
} -result {-0.000400}

test parasitics-delta-dead-string {a string with no current from NRS fails} -body {
    parasitics_test::failure {dm::parasitics::delta {1e-3 1e-3} {{0.5e-3 0.5e-3}}}
} -result {{DM FAIL} {a string of Rs carries no current from NRS to VSS (bottom 0.5e-3 V, next node 0.5e-3 V)}}

test parasitics-delta-empty {no voltages fail} -body {
    parasitics_test::failure {dm::parasitics::delta {} {}}
} -result {{DM FAIL} {no voltages for delta}}

test parasitics-shorted {only resistors with both ends on the net are set to 0.1 Ohm} -body {
    set text [dm::parasitics::shorted $parasitics_test::netlist nrs]
    lsearch -all -inline -regexp [split $text \n] {^Rw}
} -result {{Rw0 nrs nrs__label7xt3 0.1} {Rw1 VSS VSS__label9xt1 2.5} {Rw2 net_124_875_92_19 net_124_875_92_19__a_3t0 33.1} {Rw3 vss__label9xt1 nrs__label7xt0 7.0}}

test parasitics-shorted-none {a net with no wiring resistor fails} -body {
    parasitics_test::failure {dm::parasitics::shorted $parasitics_test::netlist vcp}
} -result {{DM FAIL} {no wiring resistor of net vcp in the extracted netlist}}

test parasitics-missing-netlist {a missing extracted netlist fails with the command that makes it} -body {
    parasitics_test::failure {dm::parasitics::main /nonexistent/bmref.spice}
} -result {{DM FAIL} {/nonexistent/bmref.spice: not readable (the extracted block: signoff extract signoff/bmref.toml)}}

test parasitics-raised {M1's two units get a source each through a 1 mV source} -body {
    set m1 [lindex [dm::parasitics::nodes $parasitics_test::netlist] 0]
    lsearch -all -inline -regexp [split [dm::parasitics::raised $parasitics_test::netlist $m1 1e-3] \n] {^(X1|X2|Vraise)}
} -result {{X1 vbn__label0xt7 vbn__label0xt5 VSS__label9xt153_raised0 VSS__label9xt152 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4} {Vraise0 VSS__label9xt153_raised0 VSS__label9xt153 1e-3} {X2 vbn__label0xt6 vbn VSS__label9xt156_raised1 VSS__label9xt152 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4} {Vraise1 VSS__label9xt156_raised1 VSS__label9xt156 1e-3}}

test parasitics-raised-missing {a unit of M1 not found fails} -body {
    parasitics_test::failure {dm::parasitics::raised $parasitics_test::netlist {VSS__label9xt153 VSS__label9xt999} 1e-3}
} -result {{DM FAIL} {1 of 2 units of M1 found to raise}}

namespace eval parasitics_test {
    variable point {{bias_out 0} {iout1_ua 9.6} {iout2_ua 9.6} {iout3_ua 9.6} {iout4_ua 9.6} {nrs 0.12} {m1_source 1e-3} {m1_source 1.1e-3}
        {rs_bottom 4e-4} {rs_next 1.5e-2}}
}

test parasitics-point {a point's figures in order} -body {
    dm::parasitics::read_point $parasitics_test::point 2 1
} -result {m1 {1e-3 1.1e-3} bottoms {{4e-4 1.5e-2}} bias_out 0 iout1_ua 9.6 iout2_ua 9.6 iout3_ua 9.6 iout4_ua 9.6 nrs 0.12}

test parasitics-point-swapped {rs_next before its rs_bottom fails} -body {
    parasitics_test::failure {dm::parasitics::read_point [lreplace $parasitics_test::point 8 9 {rs_next 1.5e-2} {rs_bottom 4e-4}] 2 1}
} -result {{DM FAIL} {rs_next before its rs_bottom}}

test parasitics-point-twice {a current printed twice fails} -body {
    parasitics_test::failure {dm::parasitics::read_point [linsert $parasitics_test::point 2 {iout1_ua 9.7}] 2 1}
} -result {{DM FAIL} {figure iout1_ua printed twice}}

test parasitics-point-missing {a missing current fails} -body {
    parasitics_test::failure {dm::parasitics::read_point [lreplace $parasitics_test::point 1 1] 2 1}
} -result {{DM FAIL} {no figure iout1_ua}}

test parasitics-point-short {an M1 source missing fails} -body {
    parasitics_test::failure {dm::parasitics::read_point [lreplace $parasitics_test::point 7 7] 2 1}
} -result {{DM FAIL} {1 M1 sources and 1 Rs bottoms printed, 2 and 1 due}}

test parasitics-point-false {a false solution that stays fails} -body {
    parasitics_test::failure {dm::parasitics::read_point [lreplace $parasitics_test::point 0 0 {bias_out 3}] 2 1}
} -result {{DM FAIL} {a false solution: 3 labelled bias nets outside VSS - 0.3 V to VDD + 0.3 V after source stepping}}

test parasitics-point-unjudged {a point without the judgement fails} -body {
    parasitics_test::failure {dm::parasitics::read_point [lrange $parasitics_test::point 1 end] 2 1}
} -result {{DM FAIL} {no figure bias_out}}

test parasitics-point-dead {an output under 1 uA fails} -body {
    parasitics_test::failure {dm::parasitics::read_point [lreplace $parasitics_test::point 3 3 {iout3_ua 0.99}] 2 1}
} -result {{DM FAIL} {a dead output: iout3_ua 0.99}}

test parasitics-point-other {an unknown figure fails} -body {
    parasitics_test::failure {dm::parasitics::read_point [linsert $parasitics_test::point 0 {vbn 1.1}] 2 1}
} -result {{DM FAIL} {unexpected figure vbn}}

cleanupTests
