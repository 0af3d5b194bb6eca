package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tests cases pcell_sweep_cases.tcl]

proc parts {} {
    set counts [dict create]
    foreach name [sweep::names] {
        dict incr counts [lindex [sweep::entry $name] 1]
    }
    return $counts
}

proc values {part key} {
    set seen {}
    foreach name [sweep::names] {
        lassign [sweep::entry $name] -> kind params
        if {$kind eq $part} {lappend seen [dict get $params $key]}
    }
    lsort -unique $seen
}

# CASE TABLE
test table-1 {78 cases: 60 devices, 2 taps, 6 rings and 10 via spans} -body {
    list [llength [sweep::names]] [parts]
} -result {78 {fet 60 tap 2 ring 6 via 10}}

test table-2 {case names are unique} -body {
    expr {[llength [lsort -unique [sweep::names]]] == [llength [sweep::names]]}
} -result 1

test table-3 {every device, width and finger count} -body {
    list [values fet device] [values fet w] [values fet fingers]
} -result {{nfet_01v8 pfet_01v8 pfet_01v8_hvt} {0.42 0.65 1.0 3.0} {1 2 3 4 8}}

test table-4 {each device takes two lengths at every width} -body {
    set missing {}
    foreach name [sweep::names] {
        lassign [sweep::entry $name] -> part params
        if {$part ne "fet"} continue
        dict lappend lengths "[dict get $params device] [dict get $params w]" [dict get $params l]
    }
    dict for {key seen} $lengths {
        if {[llength [lsort -unique $seen]] != 2} {lappend missing $key}
    }
    set missing
} -result {}

test table-8 {each device takes both gate sides at every width and both lengths} -body {
    set seen [dict create]
    foreach name [sweep::names] {
        lassign [sweep::entry $name] -> part params
        if {$part ne "fet"} continue
        dict with params {}
        dict lappend seen "$device $w" $gate_side
        dict lappend seen "$device $l" $gate_side
    }
    lsort -unique [dict values [dict map {key sides} $seen {lsort -unique $sides}]]
} -result {{bottom top}}

test table-9 {every other via span is a cut array} -body {
    lmap name [sweep::names] {
        if {![string match via_* $name]} continue
        dict get [lindex [sweep::entry $name] 2] cut
    }
} -result {0 0.6 0 0.6 0 0.6 0 0.6 0 0.6}

test table-5 {every span from licon1 to via2} -body {
    lmap name [sweep::names] {
        if {![string match via_* $name]} continue
        string range $name 4 end
    }
} -result {licon1_licon1 licon1_mcon licon1_via1 licon1_via2 mcon_mcon mcon_via1 mcon_via2 via1_via1 via1_via2 via2_via2}

test table-6 {both tap kinds and three ring sizes of each} -body {
    list [values tap kind] [values ring kind] [llength [values ring inner_w]]
} -result {{ntap ptap} {ntap ptap} 3}

test table-7 {an unknown case is refused} -body {
    sweep::entry nokit_case
} -returnCodes error -result {sweep: no case nokit_case}

# SCHEMATICS FROM PARAMETERS
test cdl-1 {an eight-finger case has one device per finger between D and S} -body {
    set lines [split [sweep::cdl nfet_w300_f8] \n]
    list [lindex $lines 1] [llength [lsearch -all $lines XM*]] [lindex $lines 9] [lindex $lines end]
} -result {{.SUBCKT nfet_w300_f8 D G S B} 8 {XM7 D G S B sky130_fd_pr__nfet_01v8 w=3.0 l=0.18} .ENDS}

test cdl-2 {a via case's stack is the gate of its device} -body {
    lrange [split [sweep::cdl via_mcon_via2] \n] 1 2
} -result {{.SUBCKT via_mcon_via2 A D S B} {XM0 D A S B sky130_fd_pr__nfet_01v8 w=0.42 l=0.18}}

test cdl-3 {an ntap ring holds the storage cells' pull-up} -body {
    lindex [split [sweep::cdl ring_ntap_medium] \n] 2
} -result {XM0 D G S B sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.35}

test cdl-4 {closed loops expected of each ring case} -body {
    lmap name {ring_ptap_small ring_ntap_large tap_ptap nfet_w042_f1} {sweep::loops $name}
} -result {1 2 0 0}

# SIGN-OFF LIST
# signoff/pcells.toml names every case once, in the table's order.
test config-1 {signoff/pcells.toml lists exactly the table's cases} -body {
    set handle [open [file join $root signoff pcells.toml]]
    set text [read $handle]
    close $handle
    if {![regexp {cells = \[([^\]]*)\]} $text -> list]} {
        error "no cells list in signoff/pcells.toml"
    }
    expr {[regexp -all -inline {[a-z0-9_]+} $list] eq [sweep::names]}
} -result 1

# BUILT CASES
test built-1 {every case has its GDS, LEF and CDL after make} -body {
    set missing {}
    foreach name [sweep::names] {
        foreach path [list gds/$name.gds lef/$name.lef cdl/$name.cdl] {
            set file [file join $root build pcells $path]
            if {![file exists $file] || [file size $file] == 0} {lappend missing $path}
        }
    }
    set missing
} -result {}

proc ::tcltest::cleanupTestsHook {} {
    variable numTests
    set ::failed_cases $numTests(Failed)
}
cleanupTests
exit [expr {$failed_cases > 0}]
