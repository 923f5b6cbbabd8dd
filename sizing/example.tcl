package require Tcl 8.6

namespace eval dm::example {
    # The default uCox is the documents' own figure for NMOS in their 0.18 um example ("Current mirrors and bias
    # circuits", section 2); section 6, where the beta-multiplier example stands, gives none.
    variable defaults {-vov1 0.30 -vov2 0.15 -i_ua 10 -ucox_ua 270}
    variable number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
}

proc dm::example::die {msg} {
    return -code error -level 2 -errorcode {DM FAIL} $msg
}

proc dm::example::options {argv} {
    variable defaults
    variable number
    set o [dict create {*}$defaults]
    for {set k 0} {$k < [llength $argv]} {incr k 2} {
        set opt [lindex $argv $k]
        if {![dict exists $o $opt]} {die "unknown option $opt (options: [join [dict keys $o] {, }])"}
        if {$k + 1 == [llength $argv] || [dict exists $o [lindex $argv $k+1]]} {die "option $opt has no value"}
        set val [lindex $argv $k+1]
        if {![regexp $number $val] || !($val > 0)} {die "$opt '$val' is not a positive number"}
        dict set o $opt $val
    }
    if {!([dict get $o -vov1] > [dict get $o -vov2])} {
        die "-vov1 [dict get $o -vov1] V must exceed -vov2 [dict get $o -vov2] V"
    }
    return $o
}

# Rs, K and the diode device's W/L: {rs_kohm k wl}
proc dm::example::size {vov1 vov2 i_ua ucox_ua} {
    set i [expr {$i_ua * 1e-6}]
    set ucox [expr {$ucox_ua * 1e-6}]
    set rs [expr {($vov1 - $vov2) / $i}]
    set k [expr {($vov1 / $vov2) ** 2}]

    # I = 2 / (uCox (W/L) Rs^2) (1 - 1/sqrt(K))^2, solved for W/L
    set wl [expr {2.0 * (1.0 - 1.0 / sqrt($k)) ** 2 / ($ucox * $rs ** 2 * $i)}]
    return [list [expr {$rs / 1e3}] $k $wl]
}

proc dm::example::main {argv} {
    set o [options $argv]
    lassign [size [dict get $o -vov1] [dict get $o -vov2] [dict get $o -i_ua] [dict get $o -ucox_ua]] rs k wl
    puts "ucox_ua_per_v2 = [dict get $o -ucox_ua]"
    puts [format "rs_kohm = %.6g" $rs]
    puts [format "k = %.6g" $k]
    puts [format "wl_diode = %.6g" $wl]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {dm::example::main $::argv} msg opts]} {
        if {[dict get $opts -errorcode] ne {DM FAIL}} {return -options $opts $msg}
        puts stderr "example: FAIL: $msg"
        exit 1
    }
}
