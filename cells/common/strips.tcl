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

# A latch of two-finger strips in three tap-ringed regions: B (ptap) at the
# VGND rail, P (ntap) in the middle and A (ptap) under the VPWR rail. The
# layout dict holds column (net to bus x), strips (row, device, nets and an
# optional out flag), regions (rows of B, P and A, with "bar" for a tap bar
# across the P ring), lengths (n, p and p_out) and storage (nets to label).
# Every column net other than the pins D, GATE and Q gets a bus.
proc strips::cell {root cell layout} {
    set width [slice::spec bit_pitch]
    set rail [slice::spec rails width]
    set column [dict get $layout column]
    lassign [dict get $layout lengths] ln lp lp_out

    load $cell -force

    # ROWS
    # A row's gate contacts reach 0.41 past its diffusion and keep the licon.9
    # distance from any tap. A bar is a tap strip across the ring, which ties
    # the well between two pull-up rows.
    set ring_side 0.29
    set pitch 1.70
    set clear [expr {0.41 + [pcell::r licon.9] + 0.005}]
    set row_y [dict create]
    set bars [dict create]
    set y $ring_side
    foreach {region rows} [dict get $layout regions] {
        if {$region eq "P"} {
            set y [expr {$y + [pcell::r difftap.11] + [pcell::r difftap.10] + $ring_side}]
        } elseif {$region eq "A"} {
            set y [expr {$y + [pcell::r difftap.10] + [pcell::r difftap.11] + $ring_side}]
        }
        dict set inner $region [list $y]
        dict set bars $region {}
        set y [expr {$y + $clear}]
        foreach row $rows {
            if {$row eq "bar"} {
                set bar [pcell::snap [expr {$last + 0.42 + $clear}]]
                dict lappend bars $region $bar
                set y [expr {$bar + $ring_side + $clear}]
                continue
            }
            dict set row_y $row [pcell::snap $y]
            set last $y
            set y [expr {$y + $pitch}]
        }
        set y [pcell::snap [expr {$last + 0.42 + $clear}]]
        dict lappend inner $region $y
        set y [expr {$y + $ring_side}]
    }
    # The top ring has no well above it, so it keeps clear of a flipped
    # neighbour's well that crosses the VPWR edge.
    set top_clear [slice::spec well_edges clear_of_vpwr_edge ptap]
    set height [expr {ceil(($y + $top_clear) / 0.34 - 1e-9) * 0.34}]

    # STRIPS ON THEIR BUSES
    set reach [dict create]
    foreach strip [dict get $layout strips] {
        set device [dict get $strip device]
        set lengths [expr {[string match nfet* $device] ? [list $ln $ln] : [list $lp $lp]}]
        if {[dict exists $strip out]} {
            lset lengths 1 $lp_out
        }
        set y [dict get $row_y [dict get $strip row]]
        set ends [two_finger $device 0.42 $lengths $y [dict get $strip nets] $column]
        dict for {net span} $ends {
            foreach y $span {
                extend reach $net $y
            }
        }
    }

    # GUARD RINGS
    set ring [dict create]
    foreach region {B P A} {
        lassign [dict get $inner $region] low high
        if {$region eq "P"} {
            set kind ntap
            set margin [expr {[pcell::r difftap.10] + $ring_side}]
        } else {
            set kind ptap
            set margin $ring_side
        }
        dict set ring $region [pcell::ring -kind $kind -width $ring_side -at [list $margin $low] \
            -inner_w [expr {$width - 2 * $margin}] -inner_h [pcell::snap [expr {$high - $low}]] \
            -bars [dict get $bars $region]]
    }
    set ring_b [dict get $ring B]
    set ring_p [dict get $ring P]
    set ring_a [dict get $ring A]

    # ring B meets the VGND rail along its bottom side
    # The mcon row stops short of the rail's via1, because Magic clips a pin
    # label that covers an mcon stacked under a via1.
    set bottom [dict get $ring_b sides bottom li]
    lassign $bottom x0 y0 x1 y1
    set mcon_end [expr {[dict get $column VGND] - 0.30}]
    pcell::paint mcon [expr {$x0 + 0.5}] $y0 $mcon_end $y1
    pcell::paint m1 [expr {$x0 + 0.44}] [expr {$y0 - 0.03}] [expr {$x1 - 0.44}] [expr {$y1 + 0.03}]

    # the VPWR ring and the top VGND ring reach their buses
    set y [pcell::snap [expr {([lindex [dict get $ring_p sides top li] 1] + [lindex [dict get $ring_p sides top li] 3]) / 2.0}]]
    pcell::contact_stub [dict get $column VPWR] $y [dict get $column VPWR]
    extend reach VPWR $y
    set y [pcell::snap [expr {([lindex [dict get $ring_a sides bottom li] 1] + [lindex [dict get $ring_a sides bottom li] 3]) / 2.0}]]
    pcell::contact_stub [dict get $column VGND] $y [dict get $column VGND]
    extend reach VGND $y

    # RAILS
    set half_rail [expr {$rail / 2.0}]
    set rail_box [dict create \
        VGND [pcell::paint m1 0 [expr {-$half_rail}] $width $half_rail] \
        VPWR [pcell::paint m1 0 [expr {$height - $half_rail}] $width [expr {$height + $half_rail}]]]
    # The rail vias keep their met2 landings inside the cell.
    set rail_via 0.16
    pcell::via1_at [dict get $column VGND] $rail_via
    extend reach VGND $rail_via
    pcell::via1_at [dict get $column VPWR] [expr {$height - $rail_via}]
    extend reach VPWR [expr {$height - $rail_via}]

    # BUSES
    # Nets that share a column are split between rows.
    set pins {D GATE Q}
    foreach net [dict keys $column] {
        if {$net in $pins} {
            continue
        }
        lassign [dict get $reach $net] low high
        pcell::bus [dict get $column $net] $low $high
    }
    set pin_low 0.30
    set pin_high [expr {$height - 0.30}]
    set pin_box [dict create]
    foreach net $pins {
        lassign [dict get $reach $net] low high
        dict set pin_box $net [pcell::bus [dict get $column $net] [expr {min($low, $pin_low)}] [expr {max($high, $pin_high)}]]
    }

    # LABELS
    # Pins cover their whole bus or rail, which the LEF gives as the pin.
    pcell::label_net D metal2 [dict get $pin_box D] {1 signal input}
    pcell::label_net GATE metal2 [dict get $pin_box GATE] {2 signal input}
    pcell::label_net Q metal2 [dict get $pin_box Q] {3 signal output}
    pcell::label_net VPWR metal1 [dict get $rail_box VPWR] {4 power inout}
    pcell::label_net VGND metal1 [dict get $rail_box VGND] {5 ground inout}
    foreach net [dict get $layout storage] {
        lassign [dict get $reach $net] low high
        set x [dict get $column $net]
        set y [pcell::snap [expr {($low + $high) / 2.0 + 0.3}]]
        pcell::label_net $net metal2 [list $x $y $x $y]
    }

    # OUTPUT
    # FIXED_BBOX is read in lambda, 0.01 um with this tech file.
    property FIXED_BBOX [join [lmap v [list 0 0 $width $height] {expr {round($v / 0.01)}}]]
    write $root $cell
}
