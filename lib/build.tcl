source [file join [file dirname [info script]] library.tcl]

# plan, draw and write one case
proc dm::build::one {case build} {
    lassign $case name primitive arglist
    set plan [dm::cases::plan $primitive $arglist]
    if {[dict get $plan name] ne $name} {
        error "tests/cases/cases.tcl: case '$name' builds a cell named '[dict get $plan name]'; the name must encode every argument"
    }
    dm::magic::draw $plan
    set pairs [dm::magic::write $name $build]
    foreach {view ext} {spice spice lef lef sym sym} {
        set final [file join $build views $view $name.$ext]
        set tmp [file join $build views $view .$name.$ext.tmp]
        write_file $tmp [dm::views::$view $plan]
        lappend pairs [list $tmp $final]
    }
    return $pairs
}

proc dm::build::main {} {
    variable root
    variable leafdir
    load_lib
    variable build
    if {[info exists ::env(DM_BUILD)] && $::env(DM_BUILD) ne ""} { set build [file normalize $::env(DM_BUILD)] }
    set casefile [file join $root tests cases cases.tcl]
    if {[info exists ::env(DM_CASES)] && $::env(DM_CASES) ne ""} { set casefile [file normalize $::env(DM_CASES)] }
    if {[info exists ::env(DM_LEAF)] && $::env(DM_LEAF) ne ""} { set leafdir [file normalize $::env(DM_LEAF)] }
    foreach leaf {nunit punit ndummy pdummy runit ptap_corner ptap_edge_h ptap_edge_v ntap_corner ntap_edge_h ntap_edge_v} {
        if {![file readable [file join $leafdir dm_$leaf.mag]]} { error "leaf cell dm_$leaf.mag is missing from $leafdir" }
    }
    set wanted [expr {[info exists ::env(DM_CELLS)] ? $::env(DM_CELLS) : ""}]
    set cases [dm::cases::read $casefile]
    set chosen [dm::cases::select $cases $wanted]
    foreach d {gds views/spice views/lef views/sym} { file mkdir [file join $build $d] }
    addpath $leafdir
    set pairs {}
    foreach case $chosen {
        puts "dm::build: [lindex $case 0]"
        lappend pairs {*}[one $case $build]
    }
    foreach pair $pairs { file rename -force {*}$pair }
    puts "dm::build: wrote [llength $chosen] cells"
}

if {[catch {dm::build::main} message]} {
    puts stderr "dm::build: FAILED: $message"
    if {[info exists ::env(DM_DEBUG)]} { puts stderr $::errorInfo }
    foreach f [glob -nocomplain -directory $::dm::build::build -types f {gds/.*.tmp} {views/*/.*.tmp}] {
        file delete $f
    }
    exit 1
}
exit 0
