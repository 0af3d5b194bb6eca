# Two-finger strips whose five terminals reach vertical met2 buses.

namespace eval strips {}

# nets: left, top gate, middle, bottom gate, right, and lengths one per
# finger, left first. The middle net's contact is centred on its own column.
# Returns the y span each net needs on its bus.
proc strips::two_finger {device w lengths y0 nets column} {
    lassign $nets left gate_top middle gate_bottom right
    set cut [pcell::r licon.1]
    set to_gate [pcell::r licon.11]
    set offset [expr {[pcell::r licon.5a] + $cut + 2 * $to_gate + [lindex $lengths 0] + $cut / 2.0}]
    set x0 [pcell::snap [expr {[dict get $column $middle] - $offset}]]
    set fet [pcell::fet -device $device -w $w -l $lengths -fingers 2 \
        -gates separate -gate_side alternate -at [list $x0 $y0]]

    set reach [dict create]
    set y [pcell::snap [expr {$y0 + $w / 2.0}]]
    foreach index {0 1 2} net [list $left $middle $right] {
        lassign [dict get $fet sd $index] a b c d
        set x [pcell::snap [expr {($a + $c) / 2.0}]]
        pcell::contact_stub $x $y [dict get $column $net]
        extend reach $net $y
    }
    foreach index {0 1} net [list $gate_top $gate_bottom] {
        lassign [dict get $fet gate $index] a b c d
        set x [pcell::snap [expr {($a + $c) / 2.0}]]
        set y [pcell::snap [expr {($b + $d) / 2.0}]]
        pcell::contact_stub $x $y [dict get $column $net]
        extend reach $net $y
    }
    return $reach
}

# Widen a net's span in a dict of spans held by the caller.
proc strips::extend {spans_name net y} {
    upvar 1 $spans_name spans
    if {[dict exists $spans $net]} {
        lassign [dict get $spans $net] low high
        dict set spans $net [list [expr {min($low, $y)}] [expr {max($high, $y)}]]
    } else {
        dict set spans $net [list $y $y]
    }
}

# GDS, mag and LEF under build/, or under another folder of the project.
proc strips::write {root cell {folder build}} {
    foreach kind {gds mag lef} {
        file mkdir [file join $root $folder $kind]
    }
    select top cell
    # saving under a path would rename the cell after it
    set here [pwd]
    cd [file join $root $folder mag]
    ::magic::save $cell
    cd $here
    ::magic::gds write [file join $root $folder gds $cell.gds]
    ::magic::lef write [file join $root $folder lef $cell.lef] -pinonly
}
