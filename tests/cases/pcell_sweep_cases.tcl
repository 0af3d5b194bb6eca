namespace eval sweep {
    variable table {}
    variable models {
        nfet_01v8      sky130_fd_pr__nfet_01v8
        pfet_01v8_hvt  sky130_fd_pr__pfet_01v8_hvt
        pfet_01v8      sky130_fd_pr__pfet_01v8
    }
    # The device in each tap, ring and via case, sized as in the storage cells.
    variable loads {
        ptap {device nfet_01v8 w 0.42 l 0.18}
        ntap {device pfet_01v8_hvt w 0.42 l 0.35}
    }
}

proc sweep::add {name part params} {
    variable table
    lappend table [list $name $part $params]
}

# FET CASES
# Each W takes both lengths of its device and both gate sides across the
# finger counts.
foreach {device short lengths} {
    nfet_01v8      nfet {0.15 0.18}
    pfet_01v8_hvt  phvt {0.35 0.18}
    pfet_01v8      pfet {0.15 0.18}
} {
    foreach w {0.42 0.65 1.0 3.0} w_index {0 1 2 3} {
        foreach fingers {1 2 3 4 8} f_index {0 1 2 3 4} {
            set l [lindex $lengths [expr {($w_index + $f_index) % 2}]]
            set gate_side [lindex {top bottom} [expr {$f_index % 2}]]
            set name [format %s_w%03d_f%d $short [expr {round($w * 100)}] $fingers]
            sweep::add $name fet [dict create device $device w $w l $l fingers $fingers gate_side $gate_side]
        }
    }
}

# TAP CASES
sweep::add tap_ptap tap {kind ptap w 1.5 h 0.29 metal li}
sweep::add tap_ntap tap {kind ntap w 1.0 h 0.41 metal m1}

# RING CASES
# The large rings carry a bar above the device, which makes a second loop.
foreach kind {ptap ntap} {
    sweep::add ring_${kind}_small ring [dict create kind $kind inner_w 1.6 inner_h 2.0 width 0.29 metal li bars 0]
    sweep::add ring_${kind}_medium ring [dict create kind $kind inner_w 3.0 inner_h 2.4 width 0.41 metal m1 bars 0]
    sweep::add ring_${kind}_large ring [dict create kind $kind inner_w 5.0 inner_h 4.0 width 0.29 metal li bars 1]
}

# VIA CASES
# Every span from licon1 up to via2, every other one with a cut area of
# 0.6 um square, which each level fills with an array.
set cuts {licon1 mcon via1 via2}
set index 0
foreach from $cuts {
    foreach to [lrange $cuts [lsearch $cuts $from] end] {
        sweep::add via_${from}_$to via [dict create from $from to $to cut [expr {$index % 2 ? 0.6 : 0}]]
        incr index
    }
}
unset -nocomplain device short lengths w w_index fingers f_index l gate_side name kind from to cuts index

# QUERIES

proc sweep::names {} {
    variable table
    lmap entry $table {lindex $entry 0}
}

proc sweep::entry {name} {
    variable table
    foreach entry $table {
        if {[lindex $entry 0] eq $name} {return $entry}
    }
    error "sweep: no case $name"
}

proc sweep::ports {name} {
    lassign [entry $name] -> part
    expr {$part eq "via" ? {A D S B} : {D G S B}}
}

# The device of a case: model, W, L and finger count.
proc sweep::device {name} {
    variable models
    variable loads
    lassign [entry $name] -> part params
    switch $part {
        fet {
            set load $params
        }
        tap - ring {
            set load [dict get $loads [dict get $params kind]]
            dict set load fingers 1
        }
        via {
            set load [dict get $loads ptap]
            dict set load fingers 1
        }
    }
    dict set load model [dict get $models [dict get $load device]]
    return $load
}

# Rings the audit expects: closed tap loops in all, or none.
proc sweep::loops {name} {
    lassign [entry $name] -> part params
    if {$part ne "ring"} {return 0}
    expr {1 + [dict get $params bars]}
}

# CDL from the parameters alone. Every finger is one device between the
# drain and source nets; a via case's stack is the gate net A.
proc sweep::cdl {name} {
    set device [device $name]
    set gate [expr {"A" in [ports $name] ? "A" : "G"}]
    set lines [list "* $name: written by tests/cases/pcell_sweep_cdl.tcl from the case table" \
        ".SUBCKT $name [ports $name]"]
    for {set finger 0} {$finger < [dict get $device fingers]} {incr finger} {
        lappend lines [format "XM%d D %s S B %s w=%s l=%s" $finger $gate \
            [dict get $device model] [dict get $device w] [dict get $device l]]
    }
    lappend lines ".ENDS"
    join $lines \n
}
