namespace eval dm::cases {
    # primitive to planner
    variable primitives [dict create mirror dm::mirror::plan cascode dm::cascode::plan ring dm::ring::wrap pair dm::pair::plan diffpair dm::diffpair::plan resarray dm::resarray::plan]
    # cases of this run, for dm::pair
    variable current {}
}

# read a cases file
proc dm::cases::read {path} {
    if {![file readable $path]} { error "dm::cases: cannot read '$path'" }
    set f [open $path]
    set text [::read $f]
    close $f
    set cases {}
    set seen [dict create]
    set n 0
    foreach line [split $text \n] {
        incr n
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} { continue }
        if {[catch {llength $line}] || [lindex $line 0] ne "case" || [llength $line] < 3} {
            error "dm::cases: $path:$n: a case line is 'case NAME PRIMITIVE ARG ...'"
        }
        lassign $line - name primitive
        if {![regexp {^[A-Za-z0-9_]+$} $name]} {
            error "dm::cases: $path:$n: case name '$name' may hold only letters, digits and underscores"
        }
        if {[dict exists $seen $name]} {
            error "dm::cases: $path:$n: case name '$name' is repeated (first on line [dict get $seen $name])"
        }
        dict set seen $name $n
        lappend cases [list $name $primitive [lrange $line 3 end]]
    }
    if {![llength $cases]} { error "dm::cases: $path lists no case" }
    variable current $cases
    return $cases
}

# plan of another case
proc dm::cases::plan_of {name} {
    variable current
    set hit [lsearch -inline -index 0 -exact $current $name]
    if {$hit eq ""} { error "dm::cases: '$name' is not a case of the cases file" }
    return [plan [lindex $hit 1] [lindex $hit 2]]
}

# cases asked for, all when empty
proc dm::cases::select {cases wanted} {
    if {$wanted eq ""} { return $cases }
    set out {}
    foreach w $wanted {
        set hit [lsearch -inline -index 0 -exact $cases $w]
        if {$hit eq ""} { error "dm::cases: '$w' is not a case of tests/cases/cases.tcl" }
        lappend out $hit
    }
    return $out
}

proc dm::cases::plan {primitive arglist} {
    variable primitives
    if {![dict exists $primitives $primitive]} {
        error "dm::cases: unknown primitive '$primitive' (known: [dict keys $primitives])"
    }
    return [[dict get $primitives $primitive] $arglist]
}
