package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tests lib audit.tcl]
source [file join $root tests cases pcell_sweep_cases.tcl]

# LIBRARY CELLS
foreach cell [audit::library_cells $root] {
    test audit-cell-$cell "GDS audit of $cell" -body {
        audit::run $root $cell
    } -result pass
}

# SWEEP CASES
foreach name [sweep::names] {
    test audit-sweep-$name "GDS audit of sweep case $name" -body {
        audit::run $root $name
    } -result pass
}

proc ::tcltest::cleanupTestsHook {} {
    variable numTests
    set ::failed_cases $numTests(Failed)
}
cleanupTests
exit [expr {$failed_cases > 0}]
