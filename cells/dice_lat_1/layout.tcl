set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root pcell pcell.tcl]
source [file join $root pcell route.tcl]
source [file join $root slice spec.tcl]
source [file join $root cells common strips.tcl]

set cell dice_lat_1
set width [slice::spec bit_pitch]
set rail [slice::spec rails width]

# CHANNEL LENGTHS
# The output PMOS is shorter than the other PMOS for drive.
set ln 0.18         ;# every nfet_01v8
set lp 0.35         ;# pfet_01v8_hvt in storage and the D complement
set lp_out 0.18     ;# output pfet_01v8_hvt

# BUS COLUMNS
# Pins sit on their slice tracks; the internal nets take free tracks in the
# order that lets every strip reach its three diffusion nets without a crossing.
set column [dict create \
    D    [slice::spec tracks centres D] \
    n0   1.15 \
    n2   1.15 \
    GATE [slice::spec tracks centres CK] \
    DB   2.07 \
    VPWR 2.99 \
    n1   3.91 \
    n3   4.83 \
    VGND 5.75 \
    Q    [slice::spec tracks centres Q]]

load $cell -force

# STRIPS
# Each strip is two fingers, left net, top-contacted gate, middle net,
# bottom-contacted gate, right net. The middle net lands on its own bus.
# Halves: n0 and n1 pull-ups with the n3 and n0 pull-downs sit in the top
# half, the rest in the bottom half, so no struck pair that can upset the
# cell shares a half.
set strips {
    {row B1 device nfet_01v8 nets {D GATE n2 n3 VGND}}
    {row B2 device nfet_01v8 nets {DB GATE n1 n2 VGND}}
    {row B3 device nfet_01v8 nets {DB D VGND n1 Q}}
    {row P1 device pfet_01v8_hvt nets {n2 n1 VPWR n2 n3}}
    {row P2 device pfet_01v8_hvt nets {DB D VPWR n1 Q} out 1}
    {row P3 device pfet_01v8_hvt nets {n0 n3 VPWR n0 n1}}
    {row A1 device nfet_01v8 nets {D GATE n0 n1 VGND}}
    {row A2 device nfet_01v8 nets {DB GATE n3 n0 VGND}}
}

# ROWS
# A row's gate contacts reach 0.41 past its diffusion and keep the licon.9
# distance from any tap. A bar is a tap strip across the ring, which ties the
# well between the two storage pull-up rows.
set ring_side 0.29
set pitch 1.70
set clear [expr {0.41 + [pcell::r licon.9] + 0.005}]
set row_y [dict create]
set bars [dict create]
set y $ring_side
foreach {region rows} {B {B1 B2 B3} P {P1 bar P2 bar P3} A {A1 A2}} {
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
foreach strip $strips {
    set device [dict get $strip device]
    set lengths [expr {[string match nfet* $device] ? [list $ln $ln] : [list $lp $lp]}]
    if {[dict exists $strip out]} {
        lset lengths 1 $lp_out
    }
    set y [dict get $row_y [dict get $strip row]]
    set ends [strips::two_finger $device 0.42 $lengths $y [dict get $strip nets] $column]
    dict for {net span} $ends {
        if {[dict exists $reach $net]} {
            lassign [dict get $reach $net] low high
            lassign $span a b
            set span [list [expr {min($low, $a)}] [expr {max($high, $b)}]]
        }
        dict set reach $net $span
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
strips::extend reach VPWR $y
set y [pcell::snap [expr {([lindex [dict get $ring_a sides bottom li] 1] + [lindex [dict get $ring_a sides bottom li] 3]) / 2.0}]]
pcell::contact_stub [dict get $column VGND] $y [dict get $column VGND]
strips::extend reach VGND $y

# RAILS
set half_rail [expr {$rail / 2.0}]
set rail_box [dict create \
    VGND [pcell::paint m1 0 [expr {-$half_rail}] $width $half_rail] \
    VPWR [pcell::paint m1 0 [expr {$height - $half_rail}] $width [expr {$height + $half_rail}]]]
# The rail vias keep their met2 landings inside the cell.
set rail_via 0.16
pcell::via1_at [dict get $column VGND] $rail_via
strips::extend reach VGND $rail_via
pcell::via1_at [dict get $column VPWR] [expr {$height - $rail_via}]
strips::extend reach VPWR [expr {$height - $rail_via}]

# BUSES
# n0 and n2 share a column, split between the P1 and P3 rows.
foreach net {n0 n1 n2 n3 DB VGND VPWR} {
    lassign [dict get $reach $net] low high
    pcell::bus [dict get $column $net] $low $high
}
set pin_low 0.30
set pin_high [expr {$height - 0.30}]
set pin_box [dict create]
foreach net {D GATE Q} {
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
foreach net {n0 n1 n2 n3} {
    lassign [dict get $reach $net] low high
    set x [dict get $column $net]
    set y [pcell::snap [expr {($low + $high) / 2.0 + 0.3}]]
    pcell::label_net $net metal2 [list $x $y $x $y]
}

# OUTPUT
# FIXED_BBOX is read in lambda, 0.01 um with this tech file.
property FIXED_BBOX [join [lmap v [list 0 0 $width $height] {expr {round($v / 0.01)}}]]
strips::write $root $cell
