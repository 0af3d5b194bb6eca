package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set tool [file join $root tools variant_study.tcl]
set cases [file join $root tests cases variant_study]
set scratch [file join $root build tests variant_study]
file delete -force $scratch
file mkdir $scratch

source $tool

# HELPERS
proc case_log {bench} {
    file join $::cases $bench.txt
}

# Apply string edits to a bench's log, which must each change it, and read the result.
proc read_edited {bench edits} {
    set text [read_text [case_log $bench]]
    foreach {old new} $edits {
        if {[string first $old $text] < 0} {
            error "edit not found in $bench.txt: $old"
        }
        set text [string map [list $old $new] $text]
    }
    set path [file join $::scratch $bench.log]
    write_text $path $text
    read_log $path $bench
}

proc read_summary_text {text} {
    set path [file join $::scratch summary.txt]
    write_text $path $text
    read_summary $path timing_dice_lat_1 tt
}

set timing_summary "timing_dice_lat_1 tt: q_delay=1.5285e-10..2.7057e-10, d_q_rise_ps=154.41, d_q_fall_ps=203.1, setup_rise_ps=119.63, setup_fall_ps=135.01, setup_ps=135.01
Not a sign-off. Schematic of dice_lat_1; runs in build/variants/shared_db/timing_dice_lat_1_tt/run/spec"

# GOOD LOGS
test log-1 {every net, with the net of the least charge} -body {
    read_log [case_log strike_nets_dice_lat_1] strike_nets_dice_lat_1
} -result {nets_qcrit_fc 242.188 fixed_flips 11 fixed_runs 14 undecided 0 wrong_sense 0 charge_error_pct 0.673806 least_net d}

test log-2 {window, glitch and pair strikes} -body {
    lmap bench {strike_window_dice_lat_1 strike_dice_lat_1 pair_strike_dice_lat_1} {
        read_log [case_log $bench] $bench
    }
} -result {{window_ps 275 undecided 0 wrong_sense 0} {q_glitch_ps 320.649 flips_at_test 0 test_charge_fc 69.5801 undecided 0 wrong_sense 0} {adjacent_forward_flips 4 same_value_flips 4 adjacent_reverse_flips 0 undecided 0 wrong_sense 0}}

test log-3 {leakage, timing and write} -body {
    lmap bench {leak_dice_lat_1 timing_dice_lat_1 write_dice_lat_1} {
        read_log [case_log $bench] $bench
    }
} -result {{worst_pw 9.6102805401e+00 kit_worst_pw 1.2508431790e+01 readback_errors 0.0000000000e+00} {d_q_rise_ps 1.5441300000e+02 d_q_fall_ps 2.0309700000e+02 setup_ps 1.3500976562e+02} {write_errors 1.0000000000e+00}}

test log-4 {nothing flipped up to the search limit} -body {
    dict get [read_edited strike_nets_dice_lat_1 {
        "least critical charge: d stored 1 d 0 down fall 200 ps" "least critical charge: none"
    }] least_net
} -result none

# BAD LOGS
test bad-1 {missing figure} -body {
    read_edited timing_dice_lat_1 {"setup_ps = 1.3500976562e+02\n" ""}
} -returnCodes error -match glob -result {*/timing_dice_lat_1.log: no figure setup_ps}

test bad-2 {garbled number} -body {
    read_edited leak_dice_lat_1 {"worst_pw = 9.6102805401e+00" "worst_pw = 9.61028O5401e+00"}
} -returnCodes error -match glob -result {*/leak_dice_lat_1.log: figure worst_pw is not a number: '9.61028O5401e+00'}

test bad-3 {one undecided strike} -body {
    read_edited strike_window_dice_lat_1 {"\nundecided = 0\n" "\nundecided = 1\n"}
} -returnCodes error -match glob -result {*/strike_window_dice_lat_1.log: undecided = 1}

test bad-4 {least-charge line missing} -body {
    read_edited strike_nets_dice_lat_1 {"least critical charge: d stored 1 d 0 down fall 200 ps\n" ""}
} -returnCodes error -match glob -result {*/strike_nets_dice_lat_1.log: 0 least critical charge lines, expected 1}

test bad-5 {a state that did not read back} -body {
    read_edited leak_dice_lat_1 {"readback_errors = 0.0000000000e+00" "readback_errors = 1.0000000000e+00"}
} -returnCodes error -match glob -result {*/leak_dice_lat_1.log: readback_errors = 1}

test bad-6 {aborted analysis} -body {
    read_edited pair_strike_dice_lat_1 {"adjacent_flips = 4\n" "tran simulation(s) aborted\nadjacent_flips = 4\n"}
} -returnCodes error -match glob -result {*/pair_strike_dice_lat_1.log: ngspice reported: tran simulation(s) aborted}

test bad-7 {missing log} -body {
    read_log [file join $scratch absent.log] write_dice_lat_1
} -returnCodes error -match glob -result {*/absent.log: no ngspice log}

# SIGNOFF SUMMARY
test summary-1 {figures and the closing line} -body {
    read_summary_text $timing_summary
} -result {}

test summary-2 {a fault in place of figures} -body {
    read_summary_text "timing_dice_lat_1 tt: ngspice: Timestep too small; see run.log\n[lindex [split $timing_summary \n] 1]"
} -returnCodes error -match glob -result {*/summary.txt: signoff reports ngspice: Timestep too small; see run.log}

test summary-3 {a run cut short} -body {
    read_summary_text [lindex [split $timing_summary \n] 0]
} -returnCodes error -match glob -result {*/summary.txt: signoff did not finish}

# TABLE
test table-1 {one variant row from the good logs, the same at both corners} -body {
    set variants {shared_db}
    set results [dict create]
    foreach bench [dict keys $benches] {
        foreach corner {tt ss} {
            dict set results shared_db $bench $corner [read_log [case_log $bench] $bench]
        }
    }
    join [lrange [split [table_text $results {shared_db 16}] \n] 16 end] \n
} -result [join {
    {   * - shared_db}
    {     - 16}
    {     - 242 (d)}
    {     - 242 (d)}
    {     - 11 of 14 / 11 of 14}
    {     - 275 / 275}
    {     - 321 / 321}
    {     - 9.61 (0.768)}
    {     - 9.61 (0.768)}
    {     - 154}
    {     - 203}
    {     - 135}
    {     - 1 / 1}
} \n]

# DEVICES
test devices-1 {X lines of a variant netlist} -body {
    device_count [file join $cases shared_db.cdl]
} -result 16

test child-1 {a tree with no runs exits 1 naming the first} -body {
    file mkdir [file join $scratch empty]
    set status [catch {exec [info nameofexecutable] $tool -from [file join $scratch empty] 2>@1} output options]
    list $status [lindex [dict get $options -errorcode] end] [lindex [split $output \n] 1]
} -match glob -result {1 1 {  */empty/shared_db/strike_nets_dice_lat_1_tt/summary.txt: no signoff summary}}

file delete -force $scratch
cleanupTests
