package require Tcl 8.6

# SETUP
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root char ngspice.tcl]
source [file join $root tools text.tcl]
set config signoff/dice_lat_1_variants.toml
set build build/variants
set command "tclsh tools/variant_study.tcl"

set variants {shared_db shared_db_c split_db split_db_c own_nets own_nets_c three_access three_access_c}
set corners {tt ss}

# BENCHES
# Every figure each bench must print. The strike benches all print undecided
# and wrong_sense, and both are checked wherever they appear.
set benches {
    strike_nets_dice_lat_1 {nets_qcrit_fc fixed_flips fixed_runs undecided wrong_sense charge_error_pct}
    strike_window_dice_lat_1 {window_ps undecided wrong_sense}
    strike_dice_lat_1 {q_glitch_ps flips_at_test test_charge_fc undecided wrong_sense}
    pair_strike_dice_lat_1 {adjacent_forward_flips same_value_flips adjacent_reverse_flips undecided wrong_sense}
    leak_dice_lat_1 {worst_pw kit_worst_pw readback_errors}
    timing_dice_lat_1 {d_q_rise_ps d_q_fall_ps setup_ps}
    write_dice_lat_1 {write_errors}
}
set counts {undecided wrong_sense readback_errors write_errors flips_at_test fixed_flips fixed_runs
    adjacent_forward_flips same_value_flips adjacent_reverse_flips}
set must_be_zero {undecided wrong_sense readback_errors}

proc fail {message} {
    puts stderr "variant_study: $message"
    exit 1
}

# RUN FOLDERS
proc run_folder {tree variant bench corner} {
    file join $tree $variant ${bench}_$corner
}

proc log_path {tree variant bench corner} {
    file join [run_folder $tree $variant $bench $corner] run spec $bench $corner run.log
}

proc summary_path {tree variant bench corner} {
    file join [run_folder $tree $variant $bench $corner] summary.txt
}

# DEVICES
proc device_count {path} {
    set count 0
    foreach line [split [read_text $path] \n] {
        if {[regexp {^\s*[Xx]} $line]} {
            incr count
        }
    }
    if {!$count} {
        error "$path: no X lines"
    }
    return $count
}

# SIGNOFF SUMMARY
# signoff prints one line per bench and corner, either its figures as
# name=value or the fault that left it without any, and closes with the
# "Not a sign-off" line. A summary without that line is from a run cut short.
proc read_summary {path bench corner} {
    if {![file exists $path]} {
        error "$path: no signoff summary"
    }
    set text [read_text $path]
    if {[string trim $text] eq ""} {
        error "$path: empty signoff summary"
    }
    set lines [split $text \n]
    set errors [lsearch -all -inline -glob $lines "SIGNOFF ERROR*"]
    if {[llength $errors]} {
        error "$path: [lindex $errors 0]"
    }
    set index [lsearch -glob $lines "$bench $corner: *"]
    if {$index < 0} {
        error "$path: no summary line for $bench at $corner"
    }
    set outcome [string range [lindex $lines $index] [string length "$bench $corner: "] end]
    if {![regexp {^[a-z_][a-z0-9_]*=} $outcome]} {
        error "$path: signoff reports $outcome"
    }
    if {[lsearch -glob $lines "Not a sign-off.*"] < 0} {
        error "$path: signoff did not finish"
    }
}

# LOG
# Figures are "name = number" lines, from echo or print. Only the names listed
# for the bench are read, and each must be printed exactly once as a number.
proc read_log {path bench} {
    global benches counts must_be_zero
    if {![file exists $path]} {
        error "$path: no ngspice log"
    }
    set text [read_text $path]
    set problems [ngspice::log_problems $text]
    if {[llength $problems]} {
        error "$path: ngspice reported: [join [lrange $problems 0 2] {; }]"
    }

    set wanted [dict get $benches $bench]
    set found [dict create]
    set least {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^least critical charge:\s*(.*?)\s*$} $line -> case]} {
            lappend least $case
            continue
        }
        if {![regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(.*?)\s*$} $line -> name value] || $name ni $wanted} {
            continue
        }
        if {[dict exists $found $name]} {
            error "$path: figure $name printed twice"
        }
        if {![number::valid $value]} {
            error "$path: figure $name is not a number: '$value'"
        }
        dict set found $name $value
    }

    set figures [dict create]
    foreach name $wanted {
        if {![dict exists $found $name]} {
            error "$path: no figure $name"
        }
        set value [dict get $found $name]
        dict set figures $name $value
        if {$name in $counts && ($value < 0 || $value != round($value))} {
            error "$path: figure $name is not a count: $value"
        }
        if {$name in $must_be_zero && $value > 0} {
            error "$path: $name = [format %.0f $value]"
        }
    }
    if {[dict exists $figures kit_worst_pw] && [dict get $figures kit_worst_pw] <= 0} {
        error "$path: figure kit_worst_pw is not positive"
    }

    # The net named on the least-charge line, or none when nothing flipped
    # below the search limit.
    if {$bench eq "strike_nets_dice_lat_1"} {
        if {[llength $least] != 1} {
            error "$path: [llength $least] least critical charge lines, expected 1"
        }
        set case [lindex $least 0]
        if {$case eq "none"} {
            dict set figures least_net none
        } elseif {[regexp -nocase {^(\S+) stored [01] d [01] (up|down) fall \S+ ps$} $case -> net]} {
            dict set figures least_net $net
        } else {
            error "$path: unreadable least critical charge: $case"
        }
    }
    return $figures
}

# Every figure of one run, after its summary
proc read_run {tree variant bench corner} {
    read_summary [summary_path $tree $variant $bench $corner] $bench $corner
    read_log [log_path $tree $variant $bench $corner] $bench
}

# TABLE
proc count_text {value} {
    format %.0f $value
}

proc pair_text {first second} {
    return "$first / $second"
}

# results holds variant, then bench, then corner, then figures.
proc table_text {results devices} {
    global variants
    set header {
        Variant Devices
        "Least charge tt (fC)" "Least charge ss (fC)"
        "Fixed strikes that upset, tt / ss"
        "Window tt / ss (ps)" "Q glitch tt / ss (ps)"
        "Hold leakage tt (pW, x dlxtp_1)" "Hold leakage ss (pW, x dlxtp_1)"
        "D to Q rise tt (ps)" "D to Q fall tt (ps)" "Setup tt (ps)"
        "Write errors tt / ss"
    }
    set rows [list $header]
    foreach variant $variants {
        set run [dict get $results $variant]
        set row [list $variant [dict get $devices $variant]]
        foreach corner {tt ss} {
            set nets [dict get $run strike_nets_dice_lat_1 $corner]
            lappend row "[number::figure [dict get $nets nets_qcrit_fc]] ([dict get $nets least_net])"
        }
        set fixed {}
        foreach corner {tt ss} {
            set nets [dict get $run strike_nets_dice_lat_1 $corner]
            lappend fixed "[count_text [dict get $nets fixed_flips]] of [count_text [dict get $nets fixed_runs]]"
        }
        lappend row [pair_text {*}$fixed]
        foreach {bench name} {strike_window_dice_lat_1 window_ps strike_dice_lat_1 q_glitch_ps} {
            lappend row [pair_text \
                [number::figure [dict get $run $bench tt $name]] \
                [number::figure [dict get $run $bench ss $name]]]
        }
        foreach corner {tt ss} {
            set leak [dict get $run leak_dice_lat_1 $corner]
            set ratio [expr {[dict get $leak worst_pw] / [dict get $leak kit_worst_pw]}]
            lappend row "[number::figure [dict get $leak worst_pw]] ([number::figure $ratio])"
        }
        foreach name {d_q_rise_ps d_q_fall_ps setup_ps} {
            lappend row [number::figure [dict get $run timing_dice_lat_1 tt $name]]
        }
        lappend row [pair_text \
            [count_text [dict get $run write_dice_lat_1 tt write_errors]] \
            [count_text [dict get $run write_dice_lat_1 ss write_errors]]]
        lappend rows $row
    }

    set lines [list ".. list-table:: dice_lat_1 variants at schematic level" "   :header-rows: 1" ""]
    foreach row $rows {
        lappend lines "   * - [lindex $row 0]"
        foreach cell [lrange $row 1 end] {
            lappend lines "     - $cell"
        }
    }
    join $lines \n
}

# SIGNOFF RUNS
# At most size runs at once, started in the order given. Each run's console
# output becomes its summary.txt once it ends.
namespace eval runs {
    variable running 0
    variable status [dict create]
    variable output
    array set output {}
}

proc runs::start {job} {
    variable running
    variable output
    lassign $job variant bench corner
    set folder [run_folder $::build $variant $bench $corner]
    file delete -force $folder
    file mkdir $folder
    puts "running $bench, $variant at $corner"
    set channel [open |[list signoff sim $::config $bench -D variant=$variant --schematic \
        --corner $corner --out [file join $folder run] -j 1 2>@1] r]
    fconfigure $channel -blocking 0
    fileevent $channel readable [list runs::collect $job $channel]
    set output($job) ""
    incr running
}

proc runs::collect {job channel} {
    variable running
    variable status
    variable output
    append output($job) [read $channel]
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set code 0
    if {[catch {close $channel} message options]} {
        set code [lindex [dict get $options -errorcode] end]
    }
    write_text [summary_path $::build {*}$job] [string trimright $output($job) \n]
    unset output($job)
    dict set status $job $code
    incr running -1
}

proc runs::all {jobs size} {
    variable running
    variable status
    set index 0
    while {[dict size $status] < [llength $jobs]} {
        while {$running < $size && $index < [llength $jobs]} {
            start [lindex $jobs $index]
            incr index
        }
        vwait runs::running
    }
    return $status
}

# Tests source this file for its procs and stop here.
if {[file normalize [info script]] ne [file normalize $::argv0]} {
    return
}

# ARGUMENTS
set size 4
set from ""
set arguments $argv
while {[llength $arguments]} {
    set arguments [lassign $arguments option]
    if {$option ni {-jobs -from} || ![llength $arguments]} {
        fail "usage: $command ?-jobs N? ?-from DIR?"
    }
    set arguments [lassign $arguments value]
    if {$option eq "-jobs"} {
        if {![string is integer -strict $value] || $value < 1} {
            fail "-jobs $value is not a count"
        }
        set size $value
    } else {
        if {![file isdirectory $value]} {
            fail "$value is not a folder"
        }
        set from [file normalize $value]
    }
}
cd $root

# RUNS
set jobs {}
foreach variant $variants {
    foreach bench [dict keys $benches] {
        foreach corner $corners {
            lappend jobs [list $variant $bench $corner]
        }
    }
}
file delete [file join $build table.txt]
set status [dict create]
set tree $from
if {$from eq ""} {
    if {[auto_execok signoff] eq ""} {
        fail "signoff is not on PATH"
    }
    set status [runs::all $jobs $size]
    set tree $build
}

# FIGURES
# Every run is read before failing, so one pass names every missing run.
set results [dict create]
set problems {}
foreach job $jobs {
    lassign $job variant bench corner
    if {[catch {read_run $tree $variant $bench $corner} figures]} {
        lappend problems $figures
        continue
    }
    if {[dict exists $status $job] && [dict get $status $job] != 0} {
        lappend problems "[summary_path $tree {*}$job]: signoff sim exited with [dict get $status $job]"
        continue
    }
    dict set results $variant $bench $corner $figures
}
set devices [dict create]
foreach variant $variants {
    set path cells/dice_lat_1/variants/$variant.cdl
    if {[catch {device_count $path} count]} {
        lappend problems $count
        continue
    }
    dict set devices $variant $count
}
if {[llength $problems]} {
    fail "[llength $problems] problem(s):\n  [join $problems "\n  "]"
}

set table [table_text $results $devices]
file mkdir $build
write_text [file join $build table.txt] ".. written by $command[expr {$from eq "" ? "" : " -from $from"}]\n\n$table"
puts $table
