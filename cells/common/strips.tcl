# One- and two-finger strips whose terminals reach vertical met2 buses.

namespace eval strips {}

# nets: left, gate, right for one finger, or left, top gate, middle, bottom
# gate, right for two; lengths one per finger, left first. The diffusion
# terminal named by at (left, middle or right; middle by default on two
# fingers, left on one) has its contact centred on its own column. A
# diffusion net with no column is left on li, as inside a series stack.
# Gates alternate top first; one finger may take gate top or bottom.
# Returns the y span each net needs on its bus.
proc strips::fingers {device w lengths y0 nets column {at ""} {gate_side alternate}} {
    switch [llength $nets] {
        3 {
            lassign $nets left gate right
            set sides [list $left $right]
            set names {left right}
            set gates [list $gate]
        }
        5 {
            lassign $nets left gate_top middle gate_bottom right
            set sides [list $left $middle $right]
            set names {left middle right}
            set gates [list $gate_top $gate_bottom]
        }
        default {
            error "strips: {$nets} is neither {left gate right} nor {left gate_top middle gate_bottom right}"
        }
    }
    set count [llength $gates]
    if {[llength $lengths] != $count} {
        error "strips: {$nets} has $count fingers but lengths {$lengths}"
    }
    if {$gate_side ne "alternate" && ($count != 1 || $gate_side ni {top bottom})} {
        error "strips: {$nets} cannot take gate $gate_side"
    }
    if {$at eq ""} {
        set at [expr {$count == 2 ? "middle" : "left"}]
    }
    set index [lsearch -exact $names $at]
    if {$index < 0} {
        error "strips: {$nets} has no $at terminal"
    }
    set anchor [lindex $sides $index]
    if {![dict exists $column $anchor]} {
        error "strips: {$nets} sits on the column of $anchor, which has none"
    }
    foreach net $gates {
        if {![dict exists $column $net]} {
            error "strips: gate net $net of {$nets} has no column"
        }
    }

    # contact centres from the diffusion's left edge
    set cut [pcell::r licon.1]
    set to_gate [pcell::r licon.11]
    set centre [expr {[pcell::r licon.5a] + $cut / 2.0}]
    set centres [list $centre]
    foreach length $lengths {
        set centre [expr {$centre + $cut + 2 * $to_gate + $length}]
        lappend centres $centre
    }
    set x0 [pcell::snap [expr {[dict get $column $anchor] - [lindex $centres $index]}]]
    set fet [pcell::fet -device $device -w $w -l $lengths -fingers $count \
        -gates separate -gate_side $gate_side -at [list $x0 $y0]]

    # DIFFUSION STUBS
    # The stubs of one strip share a line, so their met1 must keep apart.
    set y [pcell::snap [expr {$y0 + $w / 2.0}]]
    set stubs {}
    set index -1
    foreach net $sides {
        incr index
        if {![dict exists $column $net]} {
            continue
        }
        lassign [dict get $fet sd $index] a b c d
        set x [pcell::snap [expr {($a + $c) / 2.0}]]
        lappend stubs [list $net $x [stub_extent $x [dict get $column $net]]]
    }
    foreach first [lrange $stubs 0 end-1] second [lrange $stubs 1 end] {
        lassign $first net_a -> span_a
        lassign $second net_b -> span_b
        if {[lindex $span_b 0] - [lindex $span_a 1] < [pcell::r m1.2] - 1e-6} {
            error "strips: stubs of $net_a and $net_b in {$nets} meet; their columns are out of order"
        }
    }
    set reach [dict create]
    foreach stub $stubs {
        lassign $stub net x
        pcell::contact_stub $x $y [dict get $column $net]
        extend reach $net $y
    }

    # GATE STUBS
    set index -1
    foreach net $gates {
        incr index
        lassign [dict get $fet gate $index] a b c d
        set x [pcell::snap [expr {($a + $c) / 2.0}]]
        set y [pcell::snap [expr {($b + $d) / 2.0}]]
        pcell::contact_stub $x $y [dict get $column $net]
        extend reach $net $y
    }
    return $reach
}

# x span of the met1 that pcell::contact_stub draws for a terminal at x.
proc strips::stub_extent {x bus_x} {
    set contact [expr {[pcell::r ct.1] / 2.0 + [pcell::r m1.4]}]
    set landing [expr {([pcell::r via.1a] + 2 * [pcell::r via.4a]) / 2.0 + [pcell::r via.5a] - [pcell::r via.4a]}]
    return [list [expr {min($x - $contact, $bus_x - $landing)}] [expr {max($x + $contact, $bus_x + $landing)}]]
}

# Gate width of a strip, the least nfet and pfet width when it gives none.
proc strips::width {strip} {
    expr {[dict exists $strip w] ? [dict get $strip w] : 0.42}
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

# A latch of strips in rows in three tap-ringed regions: B (ptap) at the
# VGND rail, P (ntap) in the middle and A (ptap) under the VPWR rail. The
# layout dict holds column (net to bus x), strips, regions (rows of B, P and
# A, with "bar" for a tap bar across the P ring) and storage (nets to label).
# It may add lengths (n, p and p_out) for strips that give none, and a
# folder other than build. A strip holds row, device and nets, and may add
# w (0.42 by default), l (one length per finger, or one for all), at and
# gate (see strips::fingers) or an out flag, which gives its last finger
# p_out. Strips that share a row sit side by side on their columns, bottom
# edges aligned, and the row is as tall as the widest; only DRC sees the
# stubs of one strip against another's. Nets may share a column where their
# spans are apart; every column net other than the pins D, GATE and Q gets
# a bus.
proc strips::cell {root cell layout} {
    set width [slice::spec bit_pitch]
    set rail [slice::spec rails width]
    set column [dict get $layout column]
    set lengths_by_kind {}
    if {[dict exists $layout lengths]} {
        set lengths_by_kind [dict get $layout lengths]
    }
    lassign $lengths_by_kind ln lp lp_out
    set folder build
    if {[dict exists $layout folder]} {
        set folder [dict get $layout folder]
    }

    # NMOS in the ptap rings and PMOS in the ntap ring
    set row_w [dict create]
    set row_region [dict create]
    foreach {region rows} [dict get $layout regions] {
        foreach row $rows {
            dict set row_region $row $region
        }
    }
    foreach strip [dict get $layout strips] {
        set row [dict get $strip row]
        if {![dict exists $row_region $row]} {
            error "strips: row $row is in no region"
        }
        set device [dict get $strip device]
        if {[string match pfet* $device] != ([dict get $row_region $row] eq "P")} {
            error "strips: $device in row $row of region [dict get $row_region $row]"
        }
        set w [width $strip]
        if {[dict exists $row_w $row]} {
            set w [expr {max($w, [dict get $row_w $row])}]
        }
        dict set row_w $row $w
    }

    load $cell -force

    # ROWS
    # A row's gate contacts reach 0.41 past its diffusion and keep the licon.9
    # distance from any tap. A bar is a tap strip across the ring, which ties
    # the well between two pull-up rows.
    set ring_side 0.29
    set row_gap 1.28    ;# diffusion top to the next row's diffusion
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
                set bar [pcell::snap [expr {$last + $clear}]]
                dict lappend bars $region $bar
                set y [expr {$bar + $ring_side + $clear}]
                continue
            }
            if {![dict exists $row_w $row]} {
                error "strips: row $row holds no strip"
            }
            dict set row_y $row [pcell::snap $y]
            set last [expr {$y + [dict get $row_w $row]}]
            set y [expr {$last + $row_gap}]
        }
        set y [pcell::snap [expr {$last + $clear}]]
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
        set nets [dict get $strip nets]
        set count [expr {[llength $nets] == 3 ? 1 : 2}]
        if {[dict exists $strip l]} {
            set lengths [dict get $strip l]
            if {[llength $lengths] == 1} {
                set lengths [lrepeat $count $lengths]
            }
        } elseif {$lengths_by_kind eq ""} {
            error "strips: strip {$nets} has no l and the layout no lengths"
        } else {
            set lengths [lrepeat $count [expr {[string match nfet* $device] ? $ln : $lp}]]
            if {[dict exists $strip out]} {
                lset lengths end $lp_out
            }
        }
        set at [expr {[dict exists $strip at] ? [dict get $strip at] : ""}]
        set gate_side [expr {[dict exists $strip gate] ? [dict get $strip gate] : "alternate"}]
        set w [width $strip]
        set row [dict get $strip row]
        set ends [fingers $device $w $lengths [dict get $row_y $row] $nets $column $at $gate_side]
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
    # Pins run the full height. Nets that share a column are split between
    # rows, and their spans keep two via landings and m2.2 apart.
    set pins {D GATE Q}
    set pin_low 0.30
    set pin_high [expr {$height - 0.30}]
    set span [dict create]
    foreach net [dict keys $column] {
        if {![dict exists $reach $net]} {
            error "strips: net $net has a column but no terminal"
        }
        lassign [dict get $reach $net] low high
        if {$net in $pins} {
            set low [expr {min($low, $pin_low)}]
            set high [expr {max($high, $pin_high)}]
        }
        dict set span $net [list $low $high]
    }
    set landing [expr {[pcell::r via.1a] / 2.0 + [pcell::r m2.5]}]
    dict for {net x} $column {
        lassign [dict get $span $net] low high
        dict for {other other_x} $column {
            if {$other eq $net || abs($other_x - $x) > 1e-6} {
                continue
            }
            lassign [dict get $span $other] other_low other_high
            if {$other_low >= $low && $other_low - $high < 2 * $landing + [pcell::r m2.2] - 1e-6} {
                error "strips: $net and $other share the column at $x but their spans meet"
            }
        }
    }
    foreach net [dict keys $column] {
        if {$net in $pins} {
            continue
        }
        lassign [dict get $span $net] low high
        if {$high > $low} {
            pcell::bus [dict get $column $net] $low $high
        }
    }
    set pin_box [dict create]
    foreach net $pins {
        lassign [dict get $span $net] low high
        dict set pin_box $net [pcell::bus [dict get $column $net] $low $high]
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
    write $root $cell $folder
}
