namespace eval dm::build {
    variable root [file normalize [file dirname [file dirname [info script]]]]
    variable leafdir [file join $root leaf]
    variable cases {}
    variable build [file join $root build]
}

proc dm::build::load_lib {} {
    variable root
    foreach f {tech/grid.tcl lib/pattern.tcl lib/array.tcl lib/ring.tcl lib/mirror.tcl lib/cascode.tcl lib/diffpair.tcl lib/pair.tcl lib/resarray.tcl lib/views.tcl lib/cases.tcl lib/magic.tcl} {
        uplevel #0 [list source [file join $root $f]]
    }
}

proc dm::build::write_file {path text} {
    set f [open $path w]
    fconfigure $f -translation lf -encoding utf-8
    puts -nonewline $f $text
    close $f
}
