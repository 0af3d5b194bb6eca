# Run as: tclsh char/char.tcl ?CELL ...?   (from the project's root, after
# signoff extract has written build/extracted/CELL.spice)
package require Tcl 8.6
set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
foreach file {settings cell ngspice pick models deck groups pool liberty} {
    source [file join char $file.tcl]
}

proc fail {message} {
    puts stderr "char: $message"
    exit 1
}

set cells $argv
if {![llength $cells]} {
    set cells [lsort [lmap path [glob -nocomplain cells/*/char.tcl] {file tail [file dirname $path]}]]
}
if {![llength $cells]} {
    fail "no cell has a char.tcl"
}
foreach cell $cells {
    if {[catch {cell::load $cell cells/$cell/char.tcl} message]} {
        fail $message
    }
    foreach path [list build/extracted/$cell.spice build/lef/$cell.lef] {
        if {![file exists $path]} {
            fail "$path is missing"
        }
    }
}
if {[catch {pool::size} size]} {
    fail $size
}

# JOBS
# One ngspice session per cell, corner and group.
set jobs {}
# A description the groups cannot take stops here with its message.
if {[catch {
    dict for {corner_name corner} $corners {
        dict set corner name $corner_name
        foreach cell $cells {
            set netlist build/extracted/$cell.spice
            set base build/char/$corner_name/$cell
            foreach arc [cell::get $cell arcs] {
                lappend jobs [list $corner_name $cell arc [dict get $arc from].[dict get $arc to]] \
                    [groups::delay $cell $corner $arc $netlist $base/delay_[dict get $arc from]_[dict get $arc to]]
            }
            foreach description [cell::get $cell constraints] {
                set pair [dict get $description pin].[dict get $description related]
                foreach kind {setup hold} {
                    lappend jobs [list $corner_name $cell constraint $kind.$pair] \
                        [groups::constraint $cell $corner $kind $description $netlist $base/${kind}_[string map {. _} $pair]]
                }
            }
            foreach description [cell::get $cell pulses] {
                lappend jobs [list $corner_name $cell pulse [dict get $description pin]] \
                    [groups::constraint $cell $corner pulse $description $netlist $base/pulse_[dict get $description pin]]
            }
            lappend jobs [list $corner_name $cell inputs {}] [groups::inputs $cell $corner $netlist $base/inputs]
            lappend jobs [list $corner_name $cell written {}] [groups::leakage_write $cell $corner $netlist $base/leakage_write]
        }
    }
} message]} {
    fail $message
}

proc run_jobs {jobs size} {
    set list [dict values $jobs]
    if {[catch {pool::run $list $size} logs]} {
        fail $logs
    }
    set results {}
    foreach {tag job} $jobs text $logs {
        if {[catch {{*}[dict get $job reader] $text [dict get $job folder]} value]} {
            fail "[dict get $job folder]: $value"
        }
        lappend results $tag $value
    }
    return $results
}

set started [clock milliseconds]
set results [dict create]
foreach {tag value} [run_jobs $jobs $size] {
    lassign $tag corner_name cell kind key
    switch -- $kind {
        arc {dict set results $corner_name $cell arcs $key $value}
        constraint {dict set results $corner_name $cell constraints $key $value}
        pulse {dict set results $corner_name $cell pulses $key $value}
        inputs {dict set results $corner_name $cell inputs $value}
        written {dict set written $corner_name $cell $value}
    }
}

# LEAKAGE, SECOND PASS
set jobs {}
dict for {corner_name corner} $corners {
    dict set corner name $corner_name
    foreach cell $cells {
        lappend jobs [list $corner_name $cell] [groups::leakage_op $cell $corner build/extracted/$cell.spice \
            build/char/$corner_name/$cell/leakage_op [dict get $written $corner_name $cell]]
    }
}
foreach {tag value} [run_jobs $jobs $size] {
    lassign $tag corner_name cell
    dict set results $corner_name $cell leakage $value
}

# LIBERTY
file mkdir build/lib
dict for {corner_name corner} $corners {
    set library [dict get $corner library]
    set text [liberty::header $library $corner]
    foreach cell $cells {
        dict set results $corner_name $cell area [liberty::lef_area build/lef/$cell.lef]
        if {[catch {liberty::cell $cell [dict get $results $corner_name $cell]} group]} {
            fail "$cell at $corner_name: $group"
        }
        append text \n $group
    }
    append text "\n\}"
    set handle [open build/lib/$library.lib w]
    puts $handle $text
    close $handle
    puts "char: wrote build/lib/$library.lib"
}
puts "char: [llength $cells] cells, [dict size $corners] corners in [format %.0f [expr {([clock milliseconds] - $started) / 1000.0}]] s with $size jobs"
