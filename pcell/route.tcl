# Wiring helpers for cells whose nets run on vertical met2 buses.

namespace eval pcell {
    namespace export bus_tap contact_stub bus label_net
}

# mcon on an li shape centred at x y, with its met1 landing.
proc pcell::mcon_at {x y} {
    set half [expr {[r ct.1] / 2.0}]
    set cut [list [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]]
    paint mcon {*}$cut
    return [paint m1 {*}[grow $cut [r m1.4] [r m1.5]]]
}

# A via1 whose met1 and met2 landings sit on a bus at x.
proc pcell::via1_at {x y} {
    set half [expr {([r via.1a] + 2 * [r via.4a]) / 2.0}]
    set area [list [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]]
    paint via1 {*}$area
    paint m1 {*}[grow $area [expr {[r via.5a] - [r via.4a]}] 0]
    return [paint m2 {*}[grow $area 0 [expr {[r m2.5] - [r m2.4]}]]]
}

# Join an li terminal centred at x y to the bus at bus_x with a horizontal
# met1 stub as tall as the mcon landing, so the stub leaves no notch. A
# terminal that sits on its bus gets a stacked via instead.
proc pcell::contact_stub {x y bus_x} {
    mcon_at $x $y
    via1_at $bus_x $y
    if {abs($bus_x - $x) > 1e-6} {
        set half_x [expr {[r ct.1] / 2.0 + [r m1.4]}]
        set half_y [expr {[r ct.1] / 2.0 + [r m1.5]}]
        set left [expr {min($x - $half_x, $bus_x)}]
        set right [expr {max($x + $half_x, $bus_x)}]
        paint m1 $left [expr {$y - $half_y}] $right [expr {$y + $half_y}]
    }
    return [list $bus_x $y]
}

# Vertical met2 bus from y0 to y1.
proc pcell::bus {x y0 y1} {
    set half [expr {[r m2.1] / 2.0}]
    return [paint m2 [expr {$x - $half}] $y0 [expr {$x + $half}] $y1]
}

# Label a net on a layer over a box, or at a point given as a box of no
# size; ports get an index, a use and a class. Magic writes a pin shape only
# for a port label with area.
proc pcell::label_net {name layer box {port {}}} {
    lassign [lmap v $box {fmt $v}] x0 y0 x1 y1
    ::magic::box ${x0}um ${y0}um ${x1}um ${y1}um
    ::magic::label $name c $layer
    if {$port ne ""} {
        lassign $port index use class
        ::magic::port make $index
        ::magic::port use $use
        ::magic::port class $class
    }
}
