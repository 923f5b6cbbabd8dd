# lib/ring.tcl: the closed guard ring, as leaf pieces on the track grid (pure Tcl; lib/magic.tcl draws it).
# A ring is nx by ny pieces of one track each, lower-left corner at (x0, y0) in Magic internal units.
# Corners are plain pieces (tap, li1 and met1, no cut); edges carry one licon and one mcon each.
# Where a via1 lands on the ring (a bus of the ring net), the two vertical edge pieces under it are plain,
# so that no mcon lies under the via1.
namespace eval dm::ring {}

# Piece cells of a ring polarity: p-tap (nfet arrays, resistors) or n-tap (pfet arrays).
proc dm::ring::piece {polarity kind} {
    set tap [expr {$polarity eq "n" ? "ptap" : "ntap"}]
    return dm_${tap}_$kind
}

# Instances of one ring: list of {cell x y}. plain_rows: absolute track lines where a via1 lands on a side.
proc dm::ring::pieces {ring} {
    set T $::dm::grid::track
    foreach k {polarity x0 y0 nx ny plain_rows} { set $k [dict get $ring $k] }
    if {$nx < 3 || $ny < 3} { error "dm::ring: a ring needs at least 3 by 3 pieces, got $nx by $ny" }
    set plain {}
    foreach j $plain_rows {
        set local [expr {$j - $y0 / $T}]
        lappend plain [expr {$local - 1}] $local
    }
    set out {}
    for {set i 0} {$i < $nx} {incr i} {
        foreach j [list 0 [expr {$ny - 1}]] {
            set kind [expr {$i == 0 || $i == $nx - 1 ? "corner" : "edge_h"}]
            lappend out [list [piece $polarity $kind] [expr {$x0 + $i * $T}] [expr {$y0 + $j * $T}]]
        }
    }
    for {set j 1} {$j < $ny - 1} {incr j} {
        set kind [expr {$j in $plain ? "corner" : "edge_v"}]
        foreach i [list 0 [expr {$nx - 1}]] {
            lappend out [list [piece $polarity $kind] [expr {$x0 + $i * $T}] [expr {$y0 + $j * $T}]]
        }
    }
    return $out
}
