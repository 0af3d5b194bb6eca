namespace eval deck {}

# Numbers in decks are written in seconds, volts, farads.
proc deck::ns {value} {
    format %.6g [expr {$value * 1e-9}]
}

proc deck::ramp {slew} {
    expr {$slew / ($::slew_high - $::slew_low)}
}

# PORTS OF THE EXTRACTED NETLIST
proc deck::ports {netlist cell} {
    set handle [open $netlist]
    set text [read $handle]
    close $handle
    foreach line [split $text \n] {
        if {[regexp -nocase "^\\.subckt\\s+$cell\\s+(.*)\$" [string trim $line] -> ports]} {
            return [regexp -all -inline {\S+} $ports]
        }
    }
    error "$netlist has no subcircuit $cell"
}

# HEADER
# The circuit: supplies, a piecewise-linear source on every input, a load on
# every output, and the cell. The sources are rewritten with alter before each
# run.
proc deck::header {title netlist corner} {
    set lines [list $title]
    lappend lines {*}[models::header [dict get $corner process]]
    lappend lines ".include \"[file normalize $netlist]\""
    lappend lines ".temp [dict get $corner temp]"
    lappend lines ".options gmin=1e-15 abstol=1e-15 method=gear"
    return $lines
}

proc deck::circuit {cell ports vdd} {
    set lines {}
    foreach {pin kind} [cell::supplies $cell] {
        lappend lines "v$pin $pin 0 [expr {$kind eq {power} ? $vdd : 0}]"
    }
    foreach pin [cell::inputs $cell] {
        lappend lines "v$pin $pin 0 pwl(0 0 1 0)"
    }
    foreach pin [cell::outputs $cell] {
        lappend lines "cload_$pin $pin 0 1f"
    }
    lappend lines "xdut $ports $cell"
    return $lines
}

# WAVEFORMS
# Vector 0 holds at time 0; vector k moves its pins at k steps. The pins of the
# last vector move with last_slew, every other edge with the edge slew.
# Returns, per input pin, the list of time (ns) and level (0 or 1) corners.
proc deck::waves {cell sequence last_slew} {
    set first [lindex $sequence 0]
    set waves [dict create]
    foreach pin [cell::inputs $cell] {
        if {![dict exists $first $pin]} {
            error "the first vector of {$sequence} leaves $pin open"
        }
        dict set waves $pin [list 0 [dict get $first $pin]]
    }
    set last [expr {[llength $sequence] - 1}]
    for {set k 1} {$k <= $last} {incr k} {
        set slew [expr {$k == $last ? $last_slew : $::edge_slew}]
        dict for {pin level} [lindex $sequence $k] {
            if {![dict exists $waves $pin]} {
                error "vector $k of {$sequence} names $pin, which is no input"
            }
            set wave [dict get $waves $pin]
            set start [expr {$k * $::step}]
            dict set waves $pin [concat $wave $start [lindex $wave end] [expr {$start + [ramp $slew]}] $level]
        }
    }
    return $waves
}

# The pins that the last vector of a sequence moves.
proc deck::moved {sequence} {
    set before [cell::levels [lrange $sequence 0 end-1]]
    set moved {}
    dict for {pin level} [lindex $sequence end] {
        if {![dict exists $before $pin] || [dict get $before $pin] != $level} {
            lappend moved $pin $level
        }
    }
    return $moved
}

proc deck::pwl {wave vdd {tail {}}} {
    set points {}
    foreach {time level} $wave {
        lappend points [ns $time] [expr {$level ? $vdd : 0}]
    }
    concat $points $tail
}

proc deck::alter {pin points} {
    return "alter @v$pin\[pwl\] = \[ [join $points] \]"
}

# Level of a sequence's pin after its last vector.
proc deck::final_level {sequence pin} {
    dict get [cell::levels $sequence] $pin
}

proc deck::edge_word {level} {
    expr {$level ? "rise" : "fall"}
}

# SUPPLY ENERGY
# Charge of each supply over the window and its current just before it, so
# that the leakage over the window can be taken off.
proc deck::supply_measures {cell from to} {
    set lines {}
    set fields {}
    foreach {pin kind} [cell::supplies $cell] {
        set name [string tolower $pin]
        lappend lines "meas tran charge_$name integ i(v$pin) from=[ns $from] to=[ns $to]"
        lappend lines "meas tran quiet_$name avg i(v$pin) from=[ns [expr {$from - $::quiet}]] to=[ns $from]"
        lappend fields "charge_$name=\$&charge_$name" "quiet_$name=\$&quiet_$name"
    }
    list $lines $fields
}
