namespace eval dm::resarray {}

# A bare count N would read as N parallel units, a fraction of the unit's value, where a resistor ratio suggests
# N units in series; every resistor is therefore written out as p/s.
proc dm::resarray::check_ratio {arglist} {
    if {[catch {llength $arglist} n] || $n % 2} { return }
    foreach {opt value} $arglist {
        if {$opt ne "-ratio"} { continue }
        set k 0
        foreach entry [split $value :] {
            incr k
            if {$entry eq ""} {
                error "dm::resarray: -ratio '$value': resistor $k is empty; each resistor is p/s, p parallel\
                    strings of s series units (1/8, 2/1)"
            }
            if {[llength [split $entry /]] != 2} {
                error "dm::resarray: -ratio '$value': resistor $k '$entry' is not p/s; each resistor is p/s, p\
                    parallel strings of s series units (1/8 for eight units in series, 2/1 for two in parallel)"
            }
        }
    }
}

# resistor k's ports
proc dm::resarray::ends {k} { return [list R${k}A R${k}B] }

proc dm::resarray::plan {arglist} {
    check_ratio $arglist
    set pat [dm::pattern::parse $arglist {} 1]
    set rows [dm::pattern::place $pat]
    set ports {}
    set devices [dict create]
    set parts {}
    set i 0
    foreach dev [dict get $pat devices] {
        lassign [ends [expr {$i + 1}]] a b
        lappend ports $a $b
        dict set devices $i [dict create d $a s $b ser [dict get $dev ser]]
        lappend parts [dict get $dev par]s[dict get $dev ser]
        incr i
    }
    lappend ports B
    set name "dm_resarray_[join $parts x]_[dict get $pat order]_r[dict get $pat rows]_d[dict get $pat dummies]"
    return [dm::array::plan [dict create name $name polarity n rows $rows devices $devices ports $ports \
        ring_net B pattern $arglist kind "resistor array" unit_kind res]]
}
