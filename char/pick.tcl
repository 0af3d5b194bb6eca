namespace eval pick {}
source [file join [file dirname [info script]] number.tcl]

proc pick::numbers {values what} {
    if {![llength $values]} {
        error "no values for $what"
    }
    foreach value $values {
        if {![number::valid $value]} {
            error "'$value' is not a number ($what)"
        }
    }
}

# WORST AND LEAST
proc pick::worst {values {what value}} {
    numbers $values $what
    tcl::mathfunc::max {*}$values
}

proc pick::least {values {what value}} {
    numbers $values $what
    tcl::mathfunc::min {*}$values
}

# LEAKAGE
# Power delivered by every source, each V times the current out of its
# positive node. ngspice gives a source's current flowing into its positive
# node, hence the sign. A source at 0 V adds nothing, and currents are never
# summed alone, because they cancel.
proc pick::leakage {sources} {
    if {![llength $sources]} {
        error "no sources for leakage"
    }
    set total 0.0
    foreach {name volts amps} $sources {
        numbers [list $volts $amps] "source $name"
        set total [expr {$total - $volts * $amps}]
    }
    return $total
}

# READBACK
# Every storage node must sit within tolerance * vdd of the rail its state gives.
proc pick::readback {voltages expected vdd tolerance} {
    dict for {node level} $expected {
        if {![dict exists $voltages $node]} {
            error "storage node $node was not read back"
        }
        set volts [dict get $voltages $node]
        numbers [list $volts] "node $node"
        set rail [expr {$level ? $vdd : 0.0}]
        if {abs($volts - $rail) > $tolerance * $vdd} {
            error "storage node $node reads $volts V where its state gives $rail V"
        }
    }
    return 1
}

# CONSTRAINT PROBES
# A probe passes when the output ends on the expected rail, its delay is no
# longer than the delay limit (setup, pulse) and, where the output must hold
# (hold), it glitches less than the tolerance.
proc pick::judge {kind probe delay_limit limits} {
    dict with limits {}
    set final_ok [expr {abs([dict get $probe final] - [dict get $probe expect]) <= $rail_tolerance * $vdd}]
    switch -- $kind {
        setup - pulse {
            if {!$final_ok} {
                return 0
            }
            if {![dict exists $probe delay]} {
                error "probe at [dict get $probe value] ends on its rail but has no delay"
            }
            expr {[dict get $probe delay] <= $delay_limit}
        }
        hold {
            expr {$final_ok && [dict get $probe glitch] < $rail_tolerance * $vdd}
        }
        default {
            error "unknown constraint kind $kind"
        }
    }
}

# Checks a point's record of probes and returns its boundary: the smallest
# passing value, with a failing one at most the resolution below it. Every
# probe's verdict is judged again here. Given halvings, the search must have
# made exactly that many.
proc pick::boundary {kind probes delay_limit limits resolution {halvings {}}} {
    if {![llength $probes]} {
        error "no probes"
    }
    set passing {}
    set failing {}
    foreach probe $probes {
        set verdict [judge $kind $probe $delay_limit $limits]
        if {$verdict != [dict get $probe pass]} {
            error "probe at [dict get $probe value] says pass=[dict get $probe pass], judged $verdict"
        }
        if {$verdict} {
            lappend passing [dict get $probe value]
        } else {
            lappend failing [dict get $probe value]
        }
    }
    set steps [llength [lsearch -all -exact [lmap probe $probes {dict get $probe step}] 1]]
    if {$halvings ne "" && $steps != $halvings} {
        error "$steps halvings, expected $halvings"
    }
    if {![llength $passing] || ![llength $failing]} {
        error "undecided: no [expr {[llength $passing] ? {failing} : {passing}}] probe"
    }
    set result [least $passing]
    set below [worst $failing]
    if {$below >= $result} {
        error "undecided: fails at $below above a pass at $result"
    }
    # values are printed to six digits
    if {$result - $below > 1.01 * $resolution + 1e-5} {
        error "bracket not closed: pass at $result, fail at $below"
    }
    return $result
}
