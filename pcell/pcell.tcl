source [file join [file dirname [info script]] rules.tcl]

namespace eval pcell {
    namespace export fet tap ring via_stack
    variable devices {
        nfet_01v8      {diff ndiff gate nfet    contact ndc well {}    min_w 0.42}
        pfet_01v8_hvt  {diff pdiff gate pfethvt contact pdc well nwell min_w 0.42}
        pfet_01v8      {diff pdiff gate pfet    contact pdc well nwell min_w 0.42}
    }
    variable taps {
        ptap {diff psd contact psc well {}    net VGND}
        ntap {diff nsd contact nsc well nwell net VPWR}
    }
}

# HELPERS

proc pcell::r {name} {
    variable rule
    return $rule($name)
}

proc pcell::snap {value} {
    set steps [expr {round($value / [r grid])}]
    return [expr {$steps * [r grid]}]
}

proc pcell::fmt {value} {
    return [format %.3f [snap $value]]
}

proc pcell::paint {layer x1 y1 x2 y2} {
    set box [list [fmt $x1] [fmt $y1] [fmt $x2] [fmt $y2]]
    lassign $box a b c d
    if {$c <= $a || $d <= $b} {
        error "pcell: empty $layer box {$box}"
    }
    ::magic::box ${a}um ${b}um ${c}um ${d}um
    ::magic::paint $layer
    return $box
}

proc pcell::grow {box dx {dy ""}} {
    if {$dy eq ""} {set dy $dx}
    lassign $box x1 y1 x2 y2
    return [list [expr {$x1 - $dx}] [expr {$y1 - $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]]
}

proc pcell::number {name value {least ""}} {
    if {![string is double -strict $value]} {
        error "pcell: parameter -$name is not a number: '$value'"
    }
    if {$least ne "" && $value < $least - 1e-9} {
        error "pcell: parameter -$name = $value is below $least"
    }
    if {abs([snap $value] - $value) > 1e-9} {
        error "pcell: parameter -$name = $value is off the [r grid] um grid"
    }
    return $value
}

# Parse "-key value" pairs against a dict of defaults and a list of required
# names.
proc pcell::options {proc_name defaults required arguments} {
    if {[llength $arguments] % 2} {
        error "pcell::$proc_name: parameters must come in -name value pairs"
    }
    set given [dict create]
    foreach {key value} $arguments {
        set name [string range $key 1 end]
        if {[string index $key 0] ne "-" || ![dict exists $defaults $name]} {
            error "pcell::$proc_name: unknown parameter $key"
        }
        dict set given $name $value
    }
    foreach name $required {
        if {![dict exists $given $name]} {
            error "pcell::$proc_name: missing parameter -$name"
        }
    }
    return [dict merge $defaults $given]
}

proc pcell::point {name value} {
    if {[llength $value] != 2} {
        error "pcell: parameter -$name must be an x y pair: '$value'"
    }
    foreach coordinate $value {number $name $coordinate}
    return $value
}

# FET
#
# Fingers run left to right along a horizontal diffusion strip whose lower
# left corner is -at. Source and drain regions are numbered 0..fingers. With
# -gates joined every finger ties into one poly bar on -gate_side; with
# -gates separate each finger keeps its own poly head, on -gate_side or
# alternating when -gate_side is alternate (top first).
proc pcell::fet {args} {
    variable devices
    set p [options fet {device {} w {} l {} fingers 1 at {0 0}
        gates joined gate_side top contacts all} {device w l} $args]
    dict with p {}

    if {![dict exists $devices $device]} {
        error "pcell::fet: unknown -device '$device'"
    }
    set kind [dict get $devices $device]
    number w $w [dict get $kind min_w]
    if {![string is integer -strict $fingers] || $fingers < 1} {
        error "pcell::fet: parameter -fingers must be a whole number of at least 1: '$fingers'"
    }
    if {[llength $l] == 1} {
        set l [lrepeat $fingers $l]
    }
    if {[llength $l] != $fingers} {
        error "pcell::fet: parameter -l has [llength $l] values for $fingers fingers"
    }
    foreach length $l {number l $length [r poly.1a]}
    if {$gates ni {joined separate}} {
        error "pcell::fet: parameter -gates must be joined or separate: '$gates'"
    }
    if {$gate_side ni {top bottom alternate} || ($gates eq "joined" && $gate_side eq "alternate")} {
        error "pcell::fet: parameter -gate_side is not allowed here: '$gate_side'"
    }
    if {$contacts eq "all"} {
        set contacts [lrepeat [expr {$fingers + 1}] 1]
    }
    if {[llength $contacts] != $fingers + 1} {
        error "pcell::fet: parameter -contacts needs [expr {$fingers + 1}] entries"
    }
    lassign [point at $at] x0 y0

    set cut [r licon.1]
    set to_gate [r licon.11]
    set end_region [expr {[r licon.5a] + $cut + $to_gate}]
    set inner_region [expr {2 * $to_gate + $cut}]
    set y1 [expr {$y0 + $w}]

    # source and drain regions, gates between them
    set regions {}
    set gate_x {}
    set x $x0
    for {set i 0} {$i <= $fingers} {incr i} {
        set width [expr {($i == 0 || $i == $fingers) ? $end_region : $inner_region}]
        if {![lindex $contacts $i]} {
            set width [expr {$i == 0 || $i == $fingers ? [r poly.7] : [r poly.2]}]
        }
        lappend regions [list $x [expr {$x + $width}]]
        set x [expr {$x + $width}]
        if {$i < $fingers} {
            set length [lindex $l $i]
            lappend gate_x [list $x [expr {$x + $length}]]
            set x [expr {$x + $length}]
        }
    }
    set x1 $x
    set diff_box [paint [dict get $kind diff] $x0 $y0 $x1 $y1]
    foreach span $gate_x {
        lassign $span a b
        paint [dict get $kind gate] $a $y0 $b $y1
    }

    # contacts on source and drain
    set sd {}
    set i -1
    foreach span $regions {
        incr i
        if {![lindex $contacts $i]} {
            dict set sd $i {}
            continue
        }
        lassign $span a b
        if {$i == 0} {
            set cb [expr {$b - $to_gate}]
            set ca [expr {$cb - $cut}]
        } else {
            set ca [expr {$a + $to_gate}]
            set cb [expr {$ca + $cut}]
        }
        set cy0 [expr {$y0 + [r licon.5c]}]
        set cy1 [expr {$y1 - [r licon.5c]}]
        paint [dict get $kind contact] $ca $cy0 $cb $cy1
        dict set sd $i [paint li $ca [expr {$cy0 - [r li.5]}] $cb [expr {$cy1 + [r li.5]}]]
    }

    # poly heads
    set head_gap [expr {[r licon.9] + 0.005}]
    set gate {}
    set poly_top [expr {$y1 + [r poly.8]}]
    set poly_bottom [expr {$y0 - [r poly.8]}]
    set index 0
    foreach span $gate_x {
        lassign $span a b
        set side $gate_side
        if {$gate_side eq "alternate"} {
            set side [expr {$index % 2 ? "bottom" : "top"}]
        }
        set top_end $poly_top
        set bottom_end $poly_bottom
        if {$side eq "top"} {
            set top_end [expr {$y1 + $head_gap - [r licon.8a]}]
        } else {
            set bottom_end [expr {$y0 - $head_gap + [r licon.8a]}]
        }
        paint poly $a $bottom_end $b $top_end
        if {$gates eq "separate"} {
            dict set gate $index [poly_head [snap [expr {($a + $b) / 2.0}]] $side $y0 $y1 $head_gap]
        }
        incr index
    }
    if {$gates eq "joined"} {
        set first [lindex $gate_x 0 0]
        set last [lindex $gate_x end 1]
        set bar_width [expr {max($last - $first, $cut + 2 * [r licon.8])}]
        set centre [snap [expr {($first + $last) / 2.0}]]
        dict set gate 0 [poly_head $centre $gate_side $y0 $y1 $head_gap $bar_width]
    }

    set well {}
    if {[dict get $kind well] ne ""} {
        set well [grow $diff_box [r difftap.8]]
        paint nwell {*}$well
    }
    return [dict create diff $diff_box sd $sd gate $gate well $well \
        gate_x $gate_x regions $regions]
}

# One poly contact above or below the strip, with a horizontal li pad.
proc pcell::poly_head {centre side y0 y1 gap {width 0}} {
    set cut [r licon.1]
    set half_poly [expr {max($cut / 2.0 + [r licon.8], $width / 2.0)}]
    if {$side eq "top"} {
        set cy0 [expr {$y1 + $gap}]
    } else {
        set cy0 [expr {$y0 - $gap - $cut}]
    }
    set cy1 [expr {$cy0 + $cut}]
    set ca [expr {$centre - $cut / 2.0}]
    set cb [expr {$centre + $cut / 2.0}]
    paint poly [expr {$centre - $half_poly}] [expr {$cy0 - [r licon.8a]}] \
        [expr {$centre + $half_poly}] [expr {$cy1 + [r licon.8a]}]
    paint pc $ca $cy0 $cb $cy1
    return [paint li [expr {$ca - [r li.5]}] $cy0 [expr {$cb + [r li.5]}] $cy1]
}

# TAP

proc pcell::tap {args} {
    variable taps
    set p [options tap {kind {} w {} h {} at {0 0} metal li} {kind w h} $args]
    dict with p {}
    if {![dict exists $taps $kind]} {
        error "pcell::tap: unknown -kind '$kind'"
    }
    set type [dict get $taps $kind]
    set least [expr {[r licon.1] + 2 * [r licon.5c]}]
    number w $w $least
    number h $h $least
    if {$metal ni {li m1}} {
        error "pcell::tap: parameter -metal must be li or m1: '$metal'"
    }
    lassign [point at $at] x0 y0
    set box [list $x0 $y0 [expr {$x0 + $w}] [expr {$y0 + $h}]]
    set result [strip $type $box [expr {$w >= $h ? "x" : "y"}] $metal 0]
    if {[dict get $type well] ne ""} {
        dict set result well [paint nwell {*}[grow $box [r difftap.10]]]
    }
    return $result
}

# Contacted tap strip along one axis. Contacts stop short of the strip's ends
# by at least licon.7, plus inset, so strips can meet at ring corners without
# their cuts coming closer than licon.2 or ct.2.
proc pcell::strip {type box axis metal inset} {
    lassign $box x0 y0 x1 y1
    set diff [paint [dict get $type diff] {*}$box]
    set cut [r licon.1]
    set end [expr {max([r licon.7], [r licon.5c] + [r li.5]) + $inset}]
    if {$axis eq "x"} {
        set cy [snap [expr {($y0 + $y1) / 2.0}]]
        set contact [list [expr {$x0 + $end}] [expr {$cy - $cut / 2.0}] [expr {$x1 - $end}] [expr {$cy + $cut / 2.0}]]
        set li [list [expr {$x0 + [r licon.5c]}] [expr {$cy - $cut / 2.0}] [expr {$x1 - [r licon.5c]}] [expr {$cy + $cut / 2.0}]]
    } else {
        set cx [snap [expr {($x0 + $x1) / 2.0}]]
        set contact [list [expr {$cx - $cut / 2.0}] [expr {$y0 + $end}] [expr {$cx + $cut / 2.0}] [expr {$y1 - $end}]]
        set li [list [expr {$cx - $cut / 2.0}] [expr {$y0 + [r licon.5c]}] [expr {$cx + $cut / 2.0}] [expr {$y1 - [r licon.5c]}]]
    }
    paint [dict get $type contact] {*}$contact
    set result [dict create diff $diff li [paint li {*}$li]]
    if {$metal eq "m1"} {
        paint mcon {*}$contact
        if {$axis eq "x"} {
            set m1 [grow $contact [r m1.5] [r m1.4]]
        } else {
            set m1 [grow $contact [r m1.4] [r m1.5]]
        }
        dict set result m1 [paint m1 {*}$m1]
    }
    return $result
}

# RING
#
# A closed tap ring of side width -width around an opening of -inner_w by
# -inner_h whose lower left corner is -at. Each y in -bars adds a tap bar
# across the opening with its lower edge at y, drawn like the top and bottom
# sides. Returns the sides and bars.
proc pcell::ring {args} {
    variable taps
    set p [options ring {kind {} inner_w {} inner_h {} width 0.29 at {0 0} metal li bars {}} {kind inner_w inner_h} $args]
    dict with p {}
    if {![dict exists $taps $kind]} {
        error "pcell::ring: unknown -kind '$kind'"
    }
    set type [dict get $taps $kind]
    number width $width [expr {[r licon.1] + 2 * [r licon.5c]}]
    number inner_w $inner_w [r difftap.3]
    number inner_h $inner_h [r difftap.3]
    if {$metal ni {li m1}} {
        error "pcell::ring: parameter -metal must be li or m1: '$metal'"
    }
    lassign [point at $at] ix0 iy0
    set ix1 [expr {$ix0 + $inner_w}]
    set iy1 [expr {$iy0 + $inner_h}]
    set ox0 [expr {$ix0 - $width}]
    set oy0 [expr {$iy0 - $width}]
    set ox1 [expr {$ix1 + $width}]
    set oy1 [expr {$iy1 + $width}]

    # the horizontal sides keep their cuts clear of the vertical sides' cuts
    set inset [expr {$width + [r ct.2] - [r licon.7]}]
    set sides [dict create]
    dict set sides bottom [strip $type [list $ox0 $oy0 $ox1 $iy0] x $metal $inset]
    dict set sides top [strip $type [list $ox0 $iy1 $ox1 $oy1] x $metal $inset]
    dict set sides left [strip $type [list $ox0 $oy0 $ix0 $oy1] y $metal 0]
    dict set sides right [strip $type [list $ix1 $oy0 $ox1 $oy1] y $metal 0]
    set index 0
    foreach y $bars {
        number bars $y
        if {$y < $iy0 + [r difftap.3] - 1e-9 || $y + $width > $iy1 - [r difftap.3] + 1e-9} {
            error "pcell::ring: bar at y = $y leaves less than [r difftap.3] to the ring"
        }
        dict set sides bar$index [strip $type [list $ox0 $y $ox1 [expr {$y + $width}]] x $metal $inset]
        incr index
    }
    set outer [list $ox0 $oy0 $ox1 $oy1]
    set result [dict create sides $sides outer $outer inner [list $ix0 $iy0 $ix1 $iy1]]
    if {[dict get $type well] ne ""} {
        dict set result well [paint nwell {*}[grow $outer [r difftap.10]]]
    }
    return $result
}

# VIA STACK
#
# Levels: poly, li, m1, m2, m3. The cut area is at least -w by -h, centred on
# -at, and every level between -from and -to gets its landing.
namespace eval pcell {
    variable cuts {
        licon1 {type pc   least 0.17}
        mcon   {type mcon least 0.17}
        via1   {type via1 least 0.26}
        via2   {type via2 least 0.28}
    }
}

proc pcell::via_stack {args} {
    variable cuts
    set p [options via_stack {from {} to {} w 0 h 0 at {0 0}} {from to} $args]
    dict with p {}
    set names [dict keys $cuts]
    set first [lsearch -exact $names $from]
    set last [lsearch -exact $names $to]
    if {$first < 0} {error "pcell::via_stack: unknown -from '$from'"}
    if {$last < 0} {error "pcell::via_stack: unknown -to '$to'"}
    if {$last < $first} {error "pcell::via_stack: -to '$to' lies below -from '$from'"}
    number w $w 0
    number h $h 0
    lassign [point at $at] cx cy

    # landing of each level: grown around every cut that touches it
    set landing [dict create]
    set result [dict create]
    foreach name [lrange $names $first $last] {
        set cut [dict get $cuts $name]
        set least [dict get $cut least]
        set cw [expr {max($w, $least)}]
        set ch [expr {max($h, $least)}]
        set area [list [expr {$cx - $cw / 2.0}] [expr {$cy - $ch / 2.0}] [expr {$cx + $cw / 2.0}] [expr {$cy + $ch / 2.0}]]
        dict set result $name [paint [dict get $cut type] {*}$area]
        foreach {level grown} [enclosures $name $area] {
            if {[dict exists $landing $level]} {
                set grown [union [dict get $landing $level] $grown]
            }
            dict set landing $level $grown
        }
    }
    dict for {level box} $landing {
        dict set result $level [paint $level {*}[least_area $level $box]]
    }
    return $result
}

proc pcell::enclosures {name area} {
    switch $name {
        licon1 {return [list poly [grow $area [r licon.8a] [r licon.8]] li [grow $area [r li.5] 0]]}
        mcon   {return [list li [grow $area [r li.5] 0] m1 [grow $area [r m1.5] [r m1.4]]]}
        via1   {return [list m1 [grow $area [expr {[r via.5a] - [r via.4a]}] 0] m2 [grow $area 0 [expr {[r m2.5] - [r m2.4]}]]]}
        via2   {return [list m2 [grow $area [expr {[r via2.4a] - [r via2.4]}] 0] m3 [grow $area [expr {[r m3.4] - [r via2.4]}]]]}
    }
}

proc pcell::union {a b} {
    lassign $a a0 a1 a2 a3
    lassign $b b0 b1 b2 b3
    return [list [expr {min($a0, $b0)}] [expr {min($a1, $b1)}] [expr {max($a2, $b2)}] [expr {max($a3, $b3)}]]
}

# Stretch a landing sideways until it meets the layer's least area.
proc pcell::least_area {level box} {
    array set least [list poly 0 li [r li.6] m1 [r m1.6] m2 [r m2.6] m3 [r m3.6]]
    lassign $box x0 y0 x1 y1
    set height [expr {$y1 - $y0}]
    set need [expr {$least($level) / $height}]
    set have [expr {$x1 - $x0}]
    if {$need > $have} {
        set extra [expr {ceil(($need - $have) / 2.0 / [r grid]) * [r grid]}]
        set x0 [expr {$x0 - $extra}]
        set x1 [expr {$x1 + $extra}]
    }
    return [list $x0 $y0 $x1 $y1]
}
