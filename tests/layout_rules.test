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

# A strike that pulls a data net below ground opens every access device on it,
# so no net but a storage node may reach two devices gated by GATE. Returns
# the nets that do, or an error when the netlist has no access device.
proc shared_access_nets {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    set uses [dict create]
    set devices 0
    foreach line [split $text \n] {
        if {![regexp -nocase {^X(\S+)\s+(\S+)\s+GATE\s+(\S+)\s+\S+\s+\S*nfet} $line -> name drain source]} {
            continue
        }
        incr devices
        foreach net [list $drain $source] {
            if {![regexp {^n[0-3]$} $net]} {
                dict lappend uses $net $name
            }
        }
    }
    if {!$devices} {
        error "no access device gated by GATE in $path"
    }
    set shared {}
    dict for {net names} $uses {
        if {[llength $names] > 1} {
            lappend shared "$net ([join $names {, }])"
        }
    }
    return $shared
}

foreach cell {dice_lat_1} {
    test access-$cell "each access device of $cell has a data net of its own" -body {
        shared_access_nets [file join $::root cells $cell $cell.cdl]
    } -result {}
}

test access-shared "a data net on two access devices is named" -body {
    shared_access_nets [file join $::root tests cases layout_rules shared_db.cdl]
} -result {{D (MA0, MA2)} {DB (MA1, MA3)}}

test access-none "a netlist without access devices is an error" -body {
    shared_access_nets [file join $::root tests cases layout_rules no_access.cdl]
} -returnCodes error -match glob -result {no access device gated by GATE in *}

test access-missing "a missing netlist is an error" -body {
    shared_access_nets [file join $::root tests cases layout_rules absent.cdl]
} -returnCodes error -match glob -result {couldn't open *}

# The exit status tells a planted fault's run whether a case failed.
proc ::tcltest::cleanupTestsHook {} {
    variable numTests
    set ::failed_cases $numTests(Failed)
}
cleanupTests
exit [expr {$failed_cases > 0}]
