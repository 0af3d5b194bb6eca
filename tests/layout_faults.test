package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tests lib audit.tcl]
source [file join $root tests cases pcell_sweep_cases.tcl]
set scratch [file join $root build tests layout_faults]

# A copy of the project's sources, built as make builds them. Files that git
# ignores (build/ among them) stay behind.
proc copy_project {name} {
    set copy [file join $::scratch $name]
    file delete -force $copy
    file mkdir $copy
    set files [exec git -C $::root ls-files --cached --others --exclude-standard]
    foreach path [split $files \n] {
        if {![file exists [file join $::root $path]]} continue
        file mkdir [file join $copy [file dirname $path]]
        file copy [file join $::root $path] [file join $copy $path]
    }
    build $copy
    return $copy
}

proc build {copy} {
    exec make -C $copy -B layouts sweep >& [file join $copy make.log]
}

proc plant {copy patch} {
    exec patch -d $copy -p1 -s -i [file join $::root tests faults $patch]
    build $copy
}

# The audit's failure lines for each cell, or pass.
proc audits {copy cells} {
    lmap cell $cells {
        set result [audit::run $copy $cell]
        if {$result eq "pass"} {
            set result
        } else {
            lsearch -all -inline -regexp [split $result \n] {^gds_audit: \S+: (pins|rings): (?!pass \()}
        }
    }
}

# PIN NOT A PORT
test pin_not_port-1 {the pins rule passes on a clean copy and fails on the planted one} -body {
    set copy [copy_project pin_not_port]
    set before [audits $copy dice_lat_1]
    plant $copy pin_not_port.patch
    list $before [audits $copy dice_lat_1]
} -match glob -result {pass {{{gds_audit: dice_lat_1: pins: 68/5 at (*): VPWR label is on no 68/16 pin shape*}}}}

# GAP IN A GUARD RING
test ring_gap-1 {the rings rule passes on a clean copy and fails on the planted one} -body {
    set copy [copy_project ring_gap]
    set cells {dice_lat_1 ring_ptap_small ring_ntap_large}
    set before [audits $copy $cells]
    plant $copy ring_gap.patch
    set after [audits $copy $cells]
    list $before [lmap lines $after {expr {[llength $lines] > 0 && $lines ne "pass"}}]
} -result {{pass pass pass} {1 1 1}}

file delete -force $scratch

proc ::tcltest::cleanupTestsHook {} {
    variable numTests
    set ::failed_cases $numTests(Failed)
}
cleanupTests
exit [expr {$failed_cases > 0}]
