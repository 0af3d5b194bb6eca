# Run in Magic through tools/magic_run.tcl; writes build/pcells/{gds,lef,mag}.
set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root pcell pcell.tcl]
source [file join $root pcell route.tcl]
source [file join $root cells common strips.tcl]
source [file join $root tests cases pcell_sweep_cases.tcl]

namespace eval sweep {
    variable magic_layer {poly poly li locali m1 metal1 m2 metal2 m3 metal3}
    variable below {licon1 poly mcon li via1 m1 via2 m2}
    variable above {licon1 li mcon m1 via1 m2 via2 m3}
}

# DEVICE WITH ITS WIRING
# Fingers share one diffusion with a joined gate contacted on gate_side.
# Source regions join on an li strap on the other side and drain regions on a
# met1 strap across the diffusion, so every net of the device is one labelled
# piece. A lone drain region keeps its li column as its pin, which leaves the
# one-finger cases free of mcon.
proc sweep::device_frame {device w l fingers x0 y0 {gate_side top}} {
    set fet [pcell::fet -device $device -w $w -l $l -fingers $fingers -gate_side $gate_side \
        -at [list $x0 $y0]]
    set y1 [expr {$y0 + $w}]
    if {$gate_side eq "top"} {
        set strap_top [expr {$y0 - 0.28}]
        set strap_bottom [expr {$strap_top - [pcell::r li.1]}]
    } else {
        set strap_bottom [expr {$y1 + 0.28}]
        set strap_top [expr {$strap_bottom + [pcell::r li.1]}]
    }
    set drain_y [pcell::snap [expr {$y0 + $w / 2.0}]]
    set sources {}
    set drains {}
    dict for {index box} [dict get $fet sd] {
        lassign $box a b c d
        if {$index % 2 == 0} {
            pcell::paint li $a [expr {min($b, $strap_bottom)}] $c [expr {max($d, $strap_top)}]
            lappend sources $a $c
        } else {
            lappend drains $box
        }
    }
    set source [pcell::paint li [tcl::mathfunc::min {*}$sources] $strap_bottom \
        [tcl::mathfunc::max {*}$sources] $strap_top]
    if {[llength $drains] == 1} {
        set drain [list li [lindex $drains 0]]
    } else {
        set xs {}
        foreach box $drains {
            lassign $box a b c d
            set stack [pcell::via_stack -from mcon -to mcon -at [list [pcell::snap [expr {($a + $c) / 2.0}]] $drain_y]]
            lassign [dict get $stack m1] a dy0 c dy1
            lappend xs $a $c
        }
        set drain [list m1 [pcell::paint m1 [tcl::mathfunc::min {*}$xs] $dy0 [tcl::mathfunc::max {*}$xs] $dy1]]
    }
    return [dict create source $source drain $drain gate [dict get $fet gate 0] diff [dict get $fet diff]]
}

proc sweep::label {name level box index} {
    variable magic_layer
    set use [expr {$name eq "B" ? "ground" : "signal"}]
    pcell::label_net $name [dict get $magic_layer $level] $box [list $index $use inout]
}

proc sweep::label_frame {frame ports body} {
    set boxes [dict create D [dict get $frame drain] S [list li [dict get $frame source]] \
        G [list li [dict get $frame gate]]]
    dict set boxes B $body
    set index 0
    foreach port $ports {
        incr index
        if {[dict exists $boxes $port]} {
            label $port {*}[lrange [dict get $boxes $port] 0 1] $index
        }
    }
}

# One nwell over a PMOS diffusion and its ntap.
proc sweep::well_over {boxes} {
    set grow [pcell::r difftap.8]
    set xs {}
    set ys {}
    foreach box $boxes {
        lassign $box a b c d
        lappend xs $a $c
        lappend ys $b $d
    }
    pcell::paint nwell [expr {[tcl::mathfunc::min {*}$xs] - $grow}] [expr {[tcl::mathfunc::min {*}$ys] - $grow}] \
        [expr {[tcl::mathfunc::max {*}$xs] + $grow}] [expr {[tcl::mathfunc::max {*}$ys] + $grow}]
}

proc sweep::body_tap {kind x0 x1 top {h 0.29} {metal li}} {
    set tap [pcell::tap -kind $kind -w [pcell::snap [expr {$x1 - $x0}]] -h $h -metal $metal \
        -at [list $x0 [expr {$top - $h}]]]
    return [list $metal [dict get $tap $metal] [dict get $tap diff]]
}

# CASES
# A device at y0 with its body tap below it, as wide as the diffusion unless
# a width is given.
proc sweep::tapped {name device w l fingers y0 kind {tap_w {}} {h 0.29} {metal li} {gate_side top}} {
    set frame [device_frame $device $w $l $fingers 0 $y0 $gate_side]
    lassign [dict get $frame diff] x0 y0 x1 y1
    if {$tap_w ne ""} {
        set x1 [expr {$x0 + $tap_w}]
    }
    set body [body_tap $kind $x0 $x1 [expr {$y0 - 0.91}] $h $metal]
    if {$kind eq "ntap"} {
        well_over [list [dict get $frame diff] [lindex $body 2]]
    }
    label_frame $frame [ports $name] $body
    return $frame
}

proc sweep::draw_fet {name params} {
    dict with params {}
    set kind [expr {$device eq "nfet_01v8" ? "ptap" : "ntap"}]
    tapped $name $device $w $l $fingers 1.2 $kind {} 0.29 li $gate_side
}

proc sweep::draw_tap {name params} {
    dict with params {}
    set load [device $name]
    tapped $name [dict get $load device] [dict get $load w] [dict get $load l] 1 \
        [expr {$h + 1.0}] $kind $w $h $metal
}

proc sweep::draw_ring {name params} {
    dict with params {}
    set load [device $name]
    set bar_list {}
    if {$bars} {
        set bar_list [list [expr {$width + 2.2}]]
    }
    set ring [pcell::ring -kind $kind -width $width -at [list $width $width] -inner_w $inner_w \
        -inner_h $inner_h -metal $metal -bars $bar_list]
    set end_region [expr {[pcell::r licon.5a] + [pcell::r licon.1] + [pcell::r licon.11]}]
    set fet_length [expr {2 * $end_region + [dict get $load l]}]
    set x0 [pcell::snap [expr {$width + ($inner_w - $fet_length) / 2.0}]]
    set y0 [expr {$width + 0.75}]
    set frame [device_frame [dict get $load device] [dict get $load w] [dict get $load l] 1 $x0 $y0]
    set side [dict get $ring sides left $metal]
    label_frame $frame [ports $name] [list $metal $side]
}

# The stack's lowest level is joined to the device's gate on that level, so
# an open anywhere in the stack leaves the label on its top level apart from
# the gate.
proc sweep::draw_via {name params} {
    variable below
    variable above
    dict with params {}
    set load [device $name]
    set frame [tapped $name [dict get $load device] [dict get $load w] [dict get $load l] 1 1.2 ptap]
    lassign [dict get $frame diff] x0 y0 x1 y1
    lassign [dict get $frame gate] gx0 gy0 gx1 gy1
    set gate_x [pcell::snap [expr {($gx0 + $gx1) / 2.0}]]
    set gate_y [pcell::snap [expr {($gy0 + $gy1) / 2.0}]]
    set stack_x [pcell::snap [expr {$x1 + 1.2}]]
    set stack [pcell::via_stack -from $from -to $to -w $cut -h $cut -at [list $stack_x $gate_y]]

    set low [dict get $below $from]
    set reach [dict get $stack $low]
    switch $low {
        poly {
            set half [expr {[pcell::r poly.1a] / 2.0}]
            pcell::paint poly $gate_x [expr {$gate_y - $half}] [lindex $reach 0] [expr {$gate_y + $half}]
        }
        li {
            pcell::paint li $gate_x $gy0 [lindex $reach 0] $gy1
        }
        m1 - m2 {
            set up [expr {$low eq "m1" ? "mcon" : "via1"}]
            set riser [pcell::via_stack -from mcon -to $up -at [list $gate_x $gate_y]]
            lassign [dict get $riser $low] -> ry0 -> ry1
            pcell::paint $low $gate_x $ry0 [lindex $reach 0] $ry1
        }
    }
    label A [dict get $above $to] [dict get $stack [dict get $above $to]] 1
    label A $low [dict get $stack $low] 1
}

# OUTPUT
foreach name [sweep::names] {
    lassign [sweep::entry $name] -> part params
    load $name -force
    sweep::draw_$part $name $params
    strips::write $root $name [file join build pcells]
}
