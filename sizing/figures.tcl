package require Tcl 8.6

namespace eval dm::figures {
    variable number {[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?}
    # the solver's notes on stderr where it solves a point again from the start
    variable solver_notes {
        {^Note: Starting dynamic gmin stepping$}
        {^Note: Dynamic gmin stepping completed$}
        {^Note: Starting source stepping$}
        {^Note: Source stepping completed$}
    }
}

proc dm::figures::fail {msg} {
    return -code error -level 2 -errorcode {DM FAIL} $msg
}

# Run the deck TEXT as NAME in a fresh folder DIR beside copies of FILES, one ngspice thread, with the kit's
# compatibility settings; return ngspice's exit code, or fail where ngspice did not start.
proc dm::figures::ngspice {dir name text {files {}}} {
    file delete -force $dir
    file mkdir $dir
    foreach file $files {
        file copy $file [file join $dir [file tail $file]]
    }
    set f [open [file join $dir $name] w]
    puts $f $text
    close $f
    set f [open [file join $dir .spiceinit] w]
    puts $f "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1"
    close $f
    set here [pwd]
    cd $dir
    set failed [catch {exec ngspice -b $name > stdout.log 2> stderr.log} msg opts]
    cd $here
    if {!$failed} { return 0 }
    set code [dict get $opts -errorcode]
    if {[lindex $code 0] ne "CHILDSTATUS"} {fail "ngspice did not run: $msg"}
    return [lindex $code 2]
}

# the text of a file, WHAT naming what it should hold
proc dm::figures::slurp {path what} {
    if {![file isfile $path] || ![file readable $path]} {fail "$path: not readable ($what)"}
    set f [open $path r]
    set text [read $f]
    close $f
    return $text
}

# Record one check of a hand script in its namespace NS: {name figure result} goes on NS's checks, a failure
# counts in NS's failures, and the line is printed with the name padded to WIDTH.
proc dm::figures::check {ns width name ok figure} {
    set result [expr {$ok ? "pass" : "FAIL"}]
    lappend ::${ns}::checks [list $name $figure $result]
    puts [format "check %-*s %-4s %s" $width $name $result $figure]
    if {!$ok} {incr ::${ns}::failures}
}

# 1 where LINE matches a pattern of PATTERNS
proc dm::figures::quiet {line patterns} {
    foreach re $patterns {
        if {[regexp -- $re $line]} {return 1}
    }
    return 0
}

# Read the logs of one ngspice run in DIR that exited with RC, and parse its stdout.
# A non-zero exit or any stderr line that matches no pattern of STDERR_QUIET fails the run before its figures are read.
proc dm::figures::run_output {dir rc quiet {notes {}} {stderr_quiet {}}} {
    if {$rc != 0} {fail "ngspice exit code $rc (see $dir/stdout.log, stderr.log)"}
    foreach log {stderr.log stdout.log} {
        if {![file readable [file join $dir $log]]} {fail "$dir/$log is missing"}
    }
    set f [open [file join $dir stderr.log] r]
    set err [string trim [read $f]]
    close $f
    foreach line [split $err \n] {
        if {$line ne "" && ![quiet $line $stderr_quiet]} {fail "ngspice wrote to stderr: $line"}
    }
    set f [open [file join $dir stdout.log] r]
    set text [read $f]
    close $f
    if {[catch {parse $text $quiet $notes} msg]} {fail "stdout.log $msg"}
    return $msg
}

# Each line of TEXT is a figure `name = number`, a note `name: words` whose name is in NOTES, or a line that
# matches a pattern of QUIET, and any other line fails. Returns a dict of figures {{name value} ...} and notes
# {{name words line} ...}, both in the order printed.
proc dm::figures::parse {text quiet {notes {}}} {
    variable number
    set figures {}
    set found {}
    set lineno 0
    foreach line [split $text \n] {
        incr lineno
        if {[regexp "^(\[a-z\]\[a-z0-9_\]*) = ($number)\$" $line -> key value]} {
            lappend figures [list $key $value]
            continue
        }
        if {[regexp {^([a-z][a-z0-9_]*): (.+)$} $line -> key words] && $key in $notes} {
            lappend found [list $key $words $lineno]
            continue
        }
        if {![quiet $line $quiet]} {fail "line $lineno not parsed: $line"}
    }
    return [dict create figures $figures notes $found]
}

# Group the figures PAIRS into records. A record starts at key FIRST and holds exactly KEYS in that order, and
# the pairs from key SUMFIRST on form one closing record of SUMKEYS. Returns {records summary}.
proc dm::figures::records {pairs first keys {sumfirst ""} {sumkeys {}}} {
    set recs {}
    set sum {}
    set cur {}
    set curkeys {}
    set insum 0
    foreach p $pairs {
        lassign $p key value
        if {$key eq $first || ($sumfirst ne "" && $key eq $sumfirst)} {
            if {[llength $cur]} {
                if {$insum} {fail "a record follows the summary"}
                if {[dict size $cur] != [llength $curkeys]} {
                    fail "record [llength $recs] ends after [dict size $cur] of [llength $curkeys] figures"
                }
                lappend recs $cur
            }
            set cur [dict create]
            set insum [expr {$key eq $sumfirst}]
            set curkeys [expr {$insum ? $sumkeys : $keys}]
        }
        if {![llength $curkeys]} {fail "figure $key before any record"}
        set want [lindex $curkeys [dict size $cur]]
        if {$key ne $want} {fail "figure $key where $want was due"}
        dict set cur $key $value
    }
    if {![llength $cur]} {fail "no figures"}
    if {[dict size $cur] != [llength $curkeys]} {
        fail "last record ends after [dict size $cur] of [llength $curkeys] figures"
    }
    if {$insum} {set sum $cur} else {lappend recs $cur}
    if {$sumfirst ne "" && ![llength $sum]} {fail "no summary record ($sumfirst)"}
    return [list $recs $sum]
}

# The figures PAIRS as a dict, each of KEYS exactly once and no other.
proc dm::figures::single {pairs keys} {
    set out [dict create]
    foreach p $pairs {
        lassign $p key value
        if {$key ni $keys} {fail "unexpected figure $key"}
        if {[dict exists $out $key]} {fail "figure $key printed twice"}
        dict set out $key $value
    }
    foreach key $keys {
        if {![dict exists $out $key]} {fail "no figure $key"}
    }
    return $out
}

# The .include lines of the kit's files for one corner, in the order the sign-off decks include them. A file that
# cannot be read fails, naming CORNER.
proc dm::figures::kit_includes {kit corner process res cap rescap} {
    set files [list continuous/parameters_fet_$process.spice continuous/parameters_res_$res.spice \
        continuous/parameters_cap_$cap.spice]
    foreach model {global fet bjt diodes resistors capacitors} {
        lappend files continuous/models_$model.spice
    }
    lappend files corners/$process.spice corners/$process/specialized_cells.spice rescap/$rescap.spice \
        rescap/${rescap}__lin.spice
    set lines {}
    foreach file $files {
        set path [file join $kit $file]
        if {![file isfile $path] || ![file readable $path]} {fail "$path: not readable (kit models at $corner)"}
        lappend lines ".include $path"
    }
    return $lines
}
