package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set scratch [file join $root build tests variant_decks]
source [file join $root tools text.tcl]

# The generator runs on a copy of its inputs, and every deck it writes there
# must equal the committed one.
proc generate {} {
    file delete -force $::scratch
    foreach path {benches/variants cells/dice_lat_1 tests/cases/strike_nets tools/text.tcl} {
        file mkdir [file dirname [file join $::scratch $path]]
        file copy [file join $::root $path] [file join $::scratch $path]
    }
    foreach path [glob -nocomplain [file join $::scratch benches variants * *.sp]] {
        if {[file tail $path] ne "offsum.sp"} {
            file delete $path
        }
    }
    exec tclsh [file join $::scratch benches variants decks.tcl]
}

proc written {} {
    set paths {}
    foreach path [glob -nocomplain [file join $::scratch benches variants * *.sp] [file join $::scratch benches *.sp]] {
        if {[file tail $path] ne "offsum.sp"} {
            lappend paths [string range $path [string length $::scratch/] end]
        }
    }
    return [lsort $paths]
}

test decks-1 "every deck the generator writes is committed as written" -body {
    generate
    set stale {}
    foreach path [written] {
        set committed [file join $::root $path]
        if {![file exists $committed] || [read_text $committed] ne [read_text [file join $::scratch $path]]} {
            lappend stale $path
        }
    }
    list [expr {[llength [written]] >= 27}] $stale
} -result {1 {}}

test decks-2 "a fixed case on a net that a variant lacks stops the generator" -body {
    generate
    set handle [open [file join $::scratch tests cases strike_nets fixed_cases.txt] a]
    puts $handle "made_up_case     nokit_net 0 0 down 100 1700"
    close $handle
    list [catch {exec tclsh [file join $::scratch benches variants decks.tcl]} message] \
        [string match "*strikes nokit_net, which * has no net for*" $message]
} -result {1 1}

test decks-3 "a garbled fixed case stops the generator" -body {
    generate
    set handle [open [file join $::scratch tests cases strike_nets fixed_cases.txt] a]
    puts $handle "half_a_case db 0"
    close $handle
    list [catch {exec tclsh [file join $::scratch benches variants decks.tcl]} message] \
        [string match "*unreadable line: half_a_case db 0*" $message]
} -result {1 1}

test decks-4 "a struck net missing from its netlist stops the generator" -body {
    generate
    set path [file join $::scratch cells dice_lat_1 variants shared_db.cdl]
    set text [read_text $path]
    set handle [open $path w]
    puts -nonewline $handle [string map {" DB " " DBX "} $text]
    close $handle
    list [catch {exec tclsh [file join $::scratch benches variants decks.tcl]} message] \
        [string match "*shared_db: db has no diffusion*" $message]
} -result {1 1}

cleanupTests
