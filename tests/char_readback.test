package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
foreach file {settings cell ngspice pick models deck groups pool} {
    source [file join char $file.tcl]
}
set corner [dict merge [dict get $corners tt] {name tt}]

# The two hold states with the same inputs and opposite stored values are
# written, set from every node and solved, as the characteriser does. Each
# storage node must read back at opposite rails in the two states.
proc readback {cell} {
    set scratch build/tests/char_readback/$cell
    set netlist build/extracted/$cell.spice
    if {![file exists $netlist]} {
        error "$netlist is missing; run make first"
    }
    cell::load $cell cells/$cell/char.tcl
    set job [groups::leakage_write $cell $::corner $netlist $scratch/write]
    set logs [pool::run [list $job] 1]
    set written [{*}[dict get $job reader] [lindex $logs 0] $scratch/write]
    set job [groups::leakage_op $cell $::corner $netlist $scratch/op $written]
    set logs [pool::run [list $job] 1]
    set leakage [{*}[dict get $job reader] [lindex $logs 0] $scratch/op]
    set values [dict get [lindex [ngspice::raw $scratch/op/leakage.raw] 0] values]
    set whens [lmap state [cell::get $cell leakage] {dict get $state when}]
    set one [lsearch -exact $whens D&!GATE&Q]
    set zero [lsearch -exact $whens D&!GATE&!Q]
    set differences {}
    foreach storage [cell::get $cell storage] {
        set node [lindex $storage 0]
        set high [groups::raw_value $values v(xdut_s$one.$node)]
        set low [groups::raw_value $values v(xdut_s$zero.$node)]
        lappend differences [expr {abs($high - $low) > 0.9 * [dict get $::corner vdd]}]
    }
    list $differences [expr {[dict get $leakage D&!GATE&Q] > 0}] [expr {[dict get $leakage D&!GATE&!Q] > 0}]
}

test readback-1 {both stored values of dice_lat_1 read back, and they differ} -body {
    readback dice_lat_1
} -result {{1 1 1 1} 1 1}

test readback-2 {both stored values of ref_lat_1 read back, and they differ} -body {
    readback ref_lat_1
} -result {{1 1} 1 1}

cleanupTests
