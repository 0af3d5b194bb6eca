# Run as: tclsh tests/run.tcl   (from the project's root, after make)
set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
source tests/lib/results.tcl
file mkdir build/tests

set magicrc [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
set passed 0
set failed 0
set failures {}

# LISTED MISSES
# A case that fails and stays in is listed in tests/misses with its reason;
# it still counts as failed but does not fail the run.
set misses [dict create]
if {[file exists tests/misses]} {
    set handle [open tests/misses]
    foreach line [split [read $handle] \n] {
        if {[regexp {^\s*(#|$)} $line]} continue
        if {![regexp {^(\S+)\s+(.+)$} $line -> name reason]} {
            puts "tests/misses: unreadable line: $line"
            exit 1
        }
        dict set misses $name $reason
    }
    close $handle
}

proc record {name ok {detail ""}} {
    global passed failed failures
    if {$ok} {
        incr passed
    } else {
        incr failed
        lappend failures $name
        puts "FAILED $name $detail"
    }
}

# A tcltest file's own counts, or one failure when the file crashed or
# printed no totals.
proc run_tcltest {file command} {
    set log build/tests/[file rootname [file tail $file]].log
    set status [catch {exec {*}$command </dev/null >& $log} message]
    set handle [open $log]
    set output [read $handle]
    close $handle
    if {[catch {results::counts $output} counts]} {
        record $file 0 "($counts; see $log)"
        return
    }
    dict with counts {}
    if {$skipped > 0} {
        record $file 0 "($skipped skipped cases count as failures)"
    }
    for {set i 0} {$i < $passed} {incr i} {record $file 1}
    foreach name $names {record $name 0 "(in $file)"}
    for {set i [llength $names]} {$i < $failed} {incr i} {record $file 0 "(unnamed failure)"}
    if {$status && $failed == 0} {
        record $file 0 "(exited with an error: $message)"
    }
}

# OWN TESTS
foreach file [lsort [glob -nocomplain tests/*.test]] {
    run_tcltest $file [list tclsh $file]
}
foreach file [lsort [glob -nocomplain tests/magic/*.test]] {
    run_tcltest $file [list env MAGIC_SCRIPT=$file magic -dnull -noconsole -rcfile $magicrc tools/magic_run.tcl]
}

# SIGN-OFF
foreach config {signoff/pcells.toml signoff/purlin.toml} {
    set log build/tests/[file rootname [file tail $config]].signoff.log
    catch {exec signoff run $config </dev/null >& $log}
    set handle [open $log]
    set output [string trimright [read $handle]]
    close $handle
    puts $output
    set verdict [lindex [split $output \n] end]
    record "signoff:$config" [regexp {^SIGNOFF (PASS|OPEN) } $verdict] "($verdict)"
}

# FIGURES IN THE DOCUMENTS
# The committed hot-corner figures and datasheets must be those a run gives
# now, so a change that moves a figure also brings its document.
proc run_check {name command} {
    set log build/tests/$name.log
    set status [catch {exec {*}$command </dev/null >& $log}]
    set handle [open $log]
    set output [string trimright [read $handle]]
    close $handle
    record $name [expr {!$status}] "([lindex [split $output \n] end]; see $log)"
}
run_check leakage_hot_current [list make -s leakage-check]
run_check datasheets_current [list make -s datasheets-check]
run_check datasheets_one_page [list make -s datasheets-pages]

puts "\nsignoff/pending:"
if {[file exists signoff/pending]} {
    set handle [open signoff/pending]
    puts -nonewline [read $handle]
    close $handle
}

set unlisted 0
foreach name $failures {
    if {[dict exists $misses $name]} {
        puts "listed miss: $name: [dict get $misses $name]"
    } else {
        incr unlisted
    }
}
set summary "$passed passed, $failed failed"
set handle [open build/tests/summary w]
puts $handle $summary
close $handle
puts $summary
exit [expr {$unlisted > 0}]
