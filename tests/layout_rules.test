package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set python /opt/eda/bin/python3
if {[info exists ::env(PYTHON_EXE)]} {
    set python $::env(PYTHON_EXE)
}

# Storage rows of one ring are at least 1.70 um apart, so drains in
# neighbouring rows can be 1.28 um apart and one row between them gives at
# least 2.98 um. Every pair whose joint strike upsets a DICE cell keeps at
# least one row between its drains.
set least_separation 2.5

proc separation {cell} {
    set output [exec $::python [file join $::root tools pair_separation.py] \
        [file join $::root build gds $cell.gds] $cell 2>@1]
    if {![regexp -line {^pair_separation_um = ([0-9.]+)$} $output -> value]} {
        error "no pair_separation_um in: $output"
    }
    return $value
}

foreach cell {dice_lat_1} {
    test separation-$cell "upsetting pairs of $cell keep one row between them" -body {
        expr {[separation $cell] >= $least_separation}
    } -result 1
}

# The upsetting pairs are named by node number, so they hold only while node
# k is pulled down by an NMOS gated by node k+1 and pulled up by a PMOS gated
# by node k-1. Returns the storage devices that break this, or "" when none.
proc numbering {cell} {
    set handle [open [file join $::root cells $cell $cell.cdl]]
    set text [read $handle]
    close $handle
    set seen {}
    set wrong {}
    foreach line [split $text \n] {
        if {![regexp {^X(\S+)\s+n([0-3])\s+n([0-3])\s+(VGND|VPWR)\s+\S+\s+(\S+)} $line -> name drain gate rail model]} {
            continue
        }
        if {$rail eq "VGND" && [string match *nfet* $model]} {
            set expected [expr {($drain + 1) % 4}]
        } elseif {$rail eq "VPWR" && [string match *pfet* $model]} {
            set expected [expr {($drain + 3) % 4}]
        } else {
            lappend wrong $name
            continue
        }
        lappend seen $rail$drain
        if {$gate != $expected} {
            lappend wrong $name
        }
    }
    if {[llength [lsort -unique $seen]] != 8} {
        lappend wrong "[llength [lsort -unique $seen]] of 8 storage devices found"
    }
    return $wrong
}

foreach cell {dice_lat_1} {
    test numbering-$cell "node k of $cell falls through node k+1 and rises through node k-1" -body {
        numbering $cell
    } -result {}
}

# The exit status tells a planted fault's run whether a case failed.
proc ::tcltest::cleanupTestsHook {} {
    variable numTests
    set ::failed_cases $numTests(Failed)
}
cleanupTests
exit [expr {$failed_cases > 0}]
