package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set python /opt/eda/bin/python3
if {[info exists ::env(PYTHON_EXE)]} {
    set python $::env(PYTHON_EXE)
}

# Rows are 1.70 um apart, so drains in neighbouring rows are 1.28 um apart
# and one row between them gives 2.98 um. Every pair whose joint strike
# upsets a DICE cell keeps at least one row between its drains.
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

# The exit status tells a planted fault's run whether a case failed.
proc ::tcltest::cleanupTestsHook {} {
    variable numTests
    set ::failed_cases $numTests(Failed)
}
cleanupTests
exit [expr {$failed_cases > 0}]
