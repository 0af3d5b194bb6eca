# Run as: tclsh tests/cases/pcell_sweep_cdl.tcl; writes build/pcells/cdl.
set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root tests cases pcell_sweep_cases.tcl]

set folder [file join $root build pcells cdl]
file mkdir $folder
foreach name [sweep::names] {
    set handle [open [file join $folder $name.cdl] w]
    puts $handle [sweep::cdl $name]
    close $handle
}
