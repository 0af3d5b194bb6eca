package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases datasheet]
set scratch [file join $root build tests datasheet]
set generator [file join $root doc datasheet.tcl]
file delete -force $scratch
file mkdir $scratch
source $generator

# HELPERS
# A copy of the complete set of inputs, changed by edits of the forms
#   drop FILE             the file is removed
#   put FILE CASE         the file is replaced by a case file
#   line FILE OLD NEW     the one line OLD is replaced by NEW ("" removes it)
proc inputs {name args} {
    set folder [file join $::scratch $name]
    file delete -force $folder
    file copy $::cases $folder
    # The layout stand-in and the run logs are text, committed under names
    # that no build output has.
    file mkdir [file join $folder gds]
    file rename [file join $folder layout_stand_in.txt] [file join $folder gds dice_lat_1.gds]
    foreach run [glob [file join $folder spec * * run.txt]] {
        file rename $run [file join [file dirname $run] run.log]
    }
    foreach edit $args {
        set path [file join $folder [lindex $edit 1]]
        switch -- [lindex $edit 0] {
            drop {
                file delete -force $path
            }
            put {
                file copy -force [file join $::cases [lindex $edit 2]] $path
            }
            line {
                lassign $edit - - old new
                set handle [open $path]
                set lines [split [read $handle] \n]
                close $handle
                set index [lsearch -all -exact $lines $old]
                if {[llength $index] != 1} {
                    error "[llength $index] lines '$old' in $path"
                }
                if {$new eq ""} {
                    set lines [lreplace $lines $index $index]
                } else {
                    lset lines $index $new
                }
                set handle [open $path w]
                puts -nonewline $handle [join $lines \n]
                close $handle
            }
        }
    }
    return $folder
}

proc case_text {name} {
    set handle [open [file join $::cases [string map {run.log run.txt} $name]]]
    set text [read $handle]
    close $handle
    return $text
}

# Exit code and message of one run on a folder of inputs, and the page.
proc generate {folder} {
    set page [file join $folder out.rst]
    set status [catch {exec [info nameofexecutable] $::generator \
        -report [file join $folder report.json] -runs [file join $folder spec] \
        -hot [file join $folder leakage_hot] -kit [file join $folder kit_lib] \
        -gds [file join $folder gds] -python [info nameofexecutable] \
        -tool [file join $folder pair_separation.tcl] dice_lat_1 $page} message]
    set text ""
    if {[file exists $page]} {
        set handle [open $page]
        set text [read $handle]
        close $handle
    }
    list $status [lindex [split $message \n] 0] $text
}

# The message of a run that must fail and write no page.
proc failure {folder} {
    lassign [generate $folder] status message text
    if {!$status} {
        return "no error"
    }
    if {$text ne ""} {
        return "a page was written: $message"
    }
    return $message
}

# Rows of the list-table with the given caption, each a list of its entries.
proc rows {text caption} {
    set lines [split $text \n]
    set start [lsearch -exact $lines ".. list-table:: $caption"]
    if {$start < 0} {
        error "no table $caption"
    }
    set rows {}
    foreach line [lrange $lines $start+3 end] {
        if {[regexp {^   \* - (.*)$} $line -> entry]} {
            lappend rows [list $entry]
        } elseif {[regexp {^     - (.*)$} $line -> entry]} {
            lset rows end [concat [lindex $rows end] [list $entry]]
        } else {
            break
        }
    }
    return $rows
}

proc row {text caption first {second ""}} {
    foreach row [rows $text $caption] {
        if {[lindex $row 0] eq $first && ($second eq "" || [lindex $row 1] eq $second)} {
            return $row
        }
    }
    error "no row $first $second in $caption"
}

# Pages are read as plain text with their lines joined, so that a sentence
# broken over two lines still matches.
proc prose {text} {
    regsub -all {\s+} $text " "
}

set complete [generate [inputs complete]]
set page [lindex $complete 2]
set tt {tt, 25 C}
set ss {ss, 100 C}
set hot {ff, 125 C}
set leak_tt spec/leak_dice_lat_1/tt_vdd_1.8/run.log
set leak_ss spec/leak_dice_lat_1/ss_vdd_1.8/run.log
set dice_tt spec/strike_dice_lat_1/tt/run.log
set dice_ss spec/strike_dice_lat_1/ss/run.log
set ref_tt spec/strike_ref_lat_1/tt/run.log
set ref_ss spec/strike_ref_lat_1/ss/run.log
set hot_file leakage_hot/leak_dice_lat_1.txt
set kit_tt kit_lib/sky130_fd_sc_hd__tt_025C_1v80.lib

# COMPLETE SET
test complete-1 {the complete set gives a page} -body {
    lrange $complete 0 1
} -match glob -result {0 {datasheet: wrote *out.rst}}

test complete-2 {the page begins with a comment naming the command} -body {
    lindex [split $page \n] 0
} -match glob -result {.. Written by tclsh doc/datasheet.tcl -report * dice_lat_1 *}

test complete-3 {area beside the kit's Liberty area, and the ratio} -body {
    rows $page "Area (um2)"
} -result {{dice_lat_1 dlxtp_1 Ratio} {125 15.2 8.22}}

test complete-4 {hold leakage per state, the kit's Liberty in pW where its when matches} -body {
    list [row $page "Hold leakage (pW)" $tt 1] [lrange [row $page "Hold leakage (pW)" $tt 0] 1 end] \
        [lsearch -all -inline -index 0 [rows $page "Hold leakage (pW)"] $tt]
} -result [list [list $tt 1 0 11.3 11.9 8.73] {0 0 9.81 7.31 7.05} [list \
    [list $tt 0 0 9.81 7.31 7.05] [list $tt 0 1 10.4 12.5 7.62] \
    [list $tt 1 0 11.3 11.9 8.73] [list $tt 1 1 8.90 8.62 8.31]]]

test complete-5 {ss and the hot corner have no kit Liberty, which the page says} -body {
    list [lsearch -all -inline -index 0 [rows $page "Hold leakage (pW)"] $hot] \
        [string match "*It has no corner of the same process, temperature and supply for ss at 100 C and ff at 125 C.*" [prose $page]]
} -result [list [list \
    [list $hot 0 0 1230 1100 {no corner}] [list $hot 0 1 1400 1650 {no corner}] \
    [list $hot 1 0 1520 1580 {no corner}] [list $hot 1 1 1190 1290 {no corner}]] 1]

test complete-6 {worst hold state and the ratio to the kit in every corner} -body {
    lrange [rows $page "Worst hold state (pW)"] 1 end
} -result [list [list $tt 11.3 12.5 0.900 8.73] [list $ss 215 261 0.826 {no corner}] \
    [list $hot 1520 1650 0.919 {no corner}]]

test complete-7 {critical charge of each DICE node, no flip where the bench's flag is 0} -body {
    list [row $page "Critical charge of dice_lat_1 (fC)" n1 0] [row $page "Critical charge of dice_lat_1 (fC)" n0 1] \
        [row $page "Critical charge of dice_lat_1 (fC)" least] \
        [string match "*The bench's flag for each case (flipped_NODE_storedVALUE) decides this.*" [prose $page]]
} -result {{n1 0 312 {no flip up to 500 fC}} {n0 1 {no flip up to 500 fC} 251} {least either 288 251} 1}

test complete-8 {the reference latch per case and its least} -body {
    rows $page "Critical charge of ref_lat_1 (fC)"
} -result {{Node Stored {tt, 25 C, 1.8 V} {ss, 100 C, 1.6 V}} {n0 0 8.30 6.20} {n0 1 7.91 6.51} {n1 0 8.05 5.99} {n1 1 8.43 6.32} {least either 7.91 5.99}}

test complete-9 {test charge, single-node and two-node flips} -body {
    lrange [rows $page "Strikes at the test charge"] 1 end
} -result {{{tt, 25 C, 1.8 V} 7.91 79.1 0 4} {{ss, 100 C, 1.6 V} 5.99 59.9 0 3}}

test complete-10 {pair separation} -body {
    row $page "Pair separation (um)" "Least distance between the nodes of a pair"
} -result {{Least distance between the nodes of a pair} 3.10}

test complete-11 {every run is named, with the signoff version and the commit title} -body {
    set title [exec git -C $root log -1 --format=%s]
    list [lindex [rows $page Runs] 1 1] [lindex [rows $page Runs] 2 1] [lindex [rows $page Runs] 3 1] \
        [string match "*made at the commit \"[prose $title]\"*" [prose $page]]
} -result {{``signoff run signoff/purlin.toml`` (signoff 1.6c, verdict OPEN)} {``make leakage-hot``} {the kit's Liberty, sky130_fd_sc_hd__tt_025C_1v80.lib} 1}

test complete-12 {the pair separation command is named} -body {
    lindex [rows $page Runs] 4 1
} -match glob -result {``* */pair_separation.tcl */gds/dice_lat_1.gds dice_lat_1``}

# MISSING INPUTS
test missing-1 {no signoff report} -body {
    failure [inputs missing-1 {drop report.json}]
} -match glob -result {datasheet: missing signoff report: */report.json}

set number 2
foreach log [list $leak_tt $leak_ss $ref_tt $ref_ss $dice_tt $dice_ss] {
    lassign [file split $log] - bench corner
    test missing-$number "no run log of $bench at $corner" -body {
        failure [inputs missing-$number [list drop $log]]
    } -match glob -result "datasheet: missing run log of $bench at $corner: */$log"
    incr number
}

test missing-8 {no hot-corner leakage} -body {
    failure [inputs missing-8 [list drop $hot_file]]
} -match glob -result {datasheet: missing hot-corner leakage: */leakage_hot/leak_dice_lat_1.txt}

test missing-9 {no kit Liberty at tt} -body {
    failure [inputs missing-9 [list drop $kit_tt]]
} -match glob -result {datasheet: no kit Liberty at tt, 25 C, 1.8 V in *kit_lib}

test missing-10 {no kit Liberty folder} -body {
    failure [inputs missing-10 {drop kit_lib}]
} -match glob -result {datasheet: missing kit Liberty folder: *kit_lib}

test missing-11 {no layout} -body {
    failure [inputs missing-11 {drop gds/dice_lat_1.gds}]
} -match glob -result {datasheet: missing layout: */gds/dice_lat_1.gds}

test missing-12 {no pair separation tool} -body {
    failure [inputs missing-12 {drop pair_separation.tcl}]
} -match glob -result {datasheet: missing pair separation tool: */pair_separation.tcl}

# MISSING FIGURES
test figure-1 {a state missing from a run log} -body {
    failure [inputs figure-1 [list line $leak_tt "d0_q1_pw = 1.043000e+01" ""]]
} -match glob -result "datasheet: no d0_q1_pw in */$leak_tt"

test figure-2 {the kit's worst missing from the hot corner} -body {
    failure [inputs figure-2 [list line $hot_file "kit_worst_pw = 1.650000e+03" ""]]
} -match glob -result "datasheet: no kit_worst_pw in */$hot_file"

test figure-3 {a DICE case missing} -body {
    failure [inputs figure-3 [list line $dice_ss "qcrit_n2_stored1_fc = 5.000000e+02" ""]]
} -match glob -result "datasheet: no qcrit_n2_stored1_fc in */$dice_ss"

test figure-4 {the flips at the test charge missing} -body {
    failure [inputs figure-4 [list line $dice_tt "flips_at_test = 0" ""]]
} -match glob -result "datasheet: no flips_at_test in */$dice_tt"

test figure-5 {the area missing from the report} -body {
    failure [inputs figure-5 [list line report.json \
        { "figures": {"dice_lat_1.area_um2": 124.982, "dice_lat_1.wiring_fF": 29.84919, "spec.ref_lat_1_flips": 5.987},} \
        { "figures": {"dice_lat_1.wiring_fF": 29.84919, "spec.ref_lat_1_flips": 5.987},}]]
} -match glob -result {datasheet: no dice_lat_1.area_um2 in */report.json}

test figure-6 {a state missing from the kit's Liberty} -body {
    failure [inputs figure-6 [list line $kit_tt {            when : "!D&!GATE&Q";} {            when : "!D&!GATE&QN";}]]
} -match glob -result "datasheet: sky130_fd_sc_hd__dlxtp_1 has no leakage_power when \"!D&!GATE&Q\" in */$kit_tt"

test figure-7 {the pair separation missing from the tool's output} -body {
    failure [inputs figure-7 {line gds/dice_lat_1.gds "pair_separation_um = 3.105" ""}]
} -match glob -result {datasheet: no pair_separation_um in the output of */pair_separation.tcl}

test figure-8 {the reference's flag missing} -body {
    failure [inputs figure-8 [list line $ref_ss "flipped = 1" ""]]
} -match glob -result "datasheet: no flipped in */$ref_ss"

test figure-9 {the kit's area missing from its Liberty} -body {
    failure [inputs figure-9 [list line $kit_tt {        area : 15.200000000;} ""]]
} -match glob -result "datasheet: cell sky130_fd_sc_hd__dlxtp_1 in */$kit_tt: cell has no area"

test figure-10 {the pair separation tool fails} -body {
    failure [inputs figure-10 {line gds/dice_lat_1.gds "pair P0-P2 = 3.250" "exit 1"}]
} -match glob -result {datasheet: pair separation of dice_lat_1 failed: pair P1-P3 = 3.105}

# GARBLED VALUES
test garbled-1 {a value that is not a number} -body {
    failure [inputs garbled-1 [list line $leak_ss "d1_q0_pw = 2.153000e+02" "d1_q0_pw = 2.15.3e+02"]]
} -match glob -result "datasheet: d1_q0_pw is '2.15.3e+02', not a number, in */$leak_ss"

test garbled-2 {a figure line without its equals sign} -body {
    failure [inputs garbled-2 [list line $leak_tt "kit_worst_pw = 1.252000e+01" "kit_worst_pw 1.252000e+01"]]
} -match glob -result "datasheet: garbled line in */$leak_tt: kit_worst_pw 1.252000e+01"

test garbled-3 {nan is not a number} -body {
    failure [inputs garbled-3 [list line $leak_tt "ratio_to_kit = 9.001597e-01" "ratio_to_kit = nan"]]
} -match glob -result "datasheet: ratio_to_kit is 'nan', not a number, in */$leak_tt"

test garbled-4 {an empty value} -body {
    failure [inputs garbled-4 [list line $ref_tt "qcrit_n1_stored0_fc = 8.055000e+00" "qcrit_n1_stored0_fc = "]]
} -match glob -result "datasheet: garbled line in */$ref_tt: qcrit_n1_stored0_fc ="

test garbled-5 {a garbled line in the hot corner} -body {
    failure [inputs garbled-5 [list line $hot_file "best_pw = 1.188000e+03" "best_pw: 1.188000e+03"]]
} -match glob -result "datasheet: garbled line in */$hot_file: best_pw: 1.188000e+03"

test garbled-6 {a hot corner without its first comment line} -body {
    failure [inputs garbled-6 [list line $hot_file \
        "# ff 125 C 1.8 V, made up as a test input of tests/datasheet.test, not from a run" ""]]
} -match glob -result "datasheet: */$hot_file does not begin with a comment line"

test garbled-7 {a report that is not JSON} -body {
    failure [inputs garbled-7 {line report.json { "checks": {},} { "checks": ,}}]
} -match glob -result {datasheet: */report.json is not JSON: *}

test garbled-8 {an area that is not a number} -body {
    failure [inputs garbled-8 [list line report.json \
        { "figures": {"dice_lat_1.area_um2": 124.982, "dice_lat_1.wiring_fF": 29.84919, "spec.ref_lat_1_flips": 5.987},} \
        { "figures": {"dice_lat_1.area_um2": "abc", "dice_lat_1.wiring_fF": 29.84919, "spec.ref_lat_1_flips": 5.987},}]]
} -match glob -result {datasheet: dice_lat_1.area_um2 is 'abc' in */report.json, not an area}

test garbled-9 {a Liberty value that is not a number} -body {
    failure [inputs garbled-9 [list line $kit_tt {            value : 0.0087300000;} {            value : 0.00862x;}]]
} -match glob -result "datasheet: leakage of sky130_fd_sc_hd__dlxtp_1 when \"D&!GATE&!Q\" is '0.00862x' in */$kit_tt"

test garbled-10 {a figure printed twice} -body {
    failure [inputs garbled-10 [list line $dice_tt "two_node_flips = 4" "two_node_flips = 4\ntwo_node_flips = 3"]]
} -match glob -result "datasheet: two_node_flips is printed 2 times in */$dice_tt"

test garbled-11 {a run log that does not name its corner} -body {
    failure [inputs garbled-11 [list line $ref_ss "Circuit: * run at ss, 1.6 v, 100 c" "Circuit: * pair strike"]]
} -match glob -result "datasheet: */$ref_ss does not say the corner it ran at"

test garbled-12 {a count that is not whole} -body {
    failure [inputs garbled-12 [list line $dice_ss "flips_at_test = 0" "flips_at_test = 0.5"]]
} -match glob -result "datasheet: flips_at_test in */$dice_ss is 0.5, not a count"

test garbled-13 {a leakage that is zero} -body {
    failure [inputs garbled-13 [list line $leak_ss "kit_d1_q1_pw = 1.705000e+02" "kit_d1_q1_pw = 0"]]
} -match glob -result "datasheet: kit_d1_q1_pw is 0.0 in */$leak_ss, not a leakage"

# NGSPICE ERRORS
test error-1 {a run log that ngspice ended with an error fails though every figure is there} -body {
    failure [inputs error-1 [list put $dice_tt strike_dice_error.txt]]
} -match glob -result "datasheet: ngspice ended with an error in */$dice_tt: doAnalyses: TRAN:  Timestep too small*"

test error-2 {a failed measure fails} -body {
    failure [inputs error-2 [list put $dice_tt strike_dice_failed_measure.txt]]
} -match glob -result "datasheet: ngspice failed a measure in */$dice_tt: Error: measure  tflip  when(WHEN) : out of interval"

# ngspice writes errors on stderr, which can land in the middle of a line of
# its stdout in the log.
test error-3 {each error line alone voids a run} -body {
    lmap line {{Error: no such vector v(xdut.n1)} {tran simulation(s) aborted}
            {doAnalyses: TRAN:  Timestep too small; time = 1e-09} {ERROR: fatal error in model}
            {Note: Simulation executed from .control section Error: RHS "nosuch + 1" invalid}} {
        catch {datasheet::log_errors "a = 1\n$line\n" run.log strike_dice_lat_1}
    }
} -result {1 1 1 1 1}

test error-4 {a measure that the bench's search expects to fail passes} -body {
    set text [case_text strike_dice_failed_measure.txt]
    set datasheet::may_fail {strike_dice_lat_1 tflip}
    set result [list [catch {datasheet::log_errors $text run.log strike_dice_lat_1}] \
        [catch {datasheet::log_errors $text run.log strike_ref_lat_1}]]
    set datasheet::may_fail {}
    set result
} -result {0 1}

test error-5 {model warnings and echo lines pass} -body {
    datasheet::log_errors [case_text $leak_tt] run.log leak_dice_lat_1
} -result {}

# NO FLIP
test noflip-1 {without flags, a charge at the search limit is no flip} -body {
    lassign [generate [inputs noflip-1 [list put $dice_tt strike_dice_no_flags.txt]]] status message text
    list $status [row $text "Critical charge of dice_lat_1 (fC)" n0 0] [row $text "Critical charge of dice_lat_1 (fC)" n3 1] \
        [string match "*Where a bench prints a flag for each case (flipped_NODE_storedVALUE), the flag decides this, and elsewhere a charge printed at the search limit does.*" [prose $text]]
} -result {0 {n0 0 {no flip up to 500 fC} {no flip up to 500 fC}} {n3 1 288 {no flip up to 500 fC}} 1}

test noflip-2 {a flag of 0 with a charge below the limit fails} -body {
    failure [inputs noflip-2 [list line $dice_tt "qcrit_n2_stored1_fc = 5.000000e+02" "qcrit_n2_stored1_fc = 2.500000e+02"]]
} -match glob -result "datasheet: flipped_n2_stored1 is 0 in */$dice_tt but qcrit_n2_stored1_fc is 250.0 fC, not the search limit"

test noflip-3 {a flag that is neither 0 nor 1 fails} -body {
    failure [inputs noflip-3 [list line $dice_tt "flipped_n1_stored1 = 0" "flipped_n1_stored1 = 2"]]
} -match glob -result "datasheet: flipped_n1_stored1 is 2 in */$dice_tt, not 0 or 1"

test noflip-4 {a flag missing for one case, where the bench prints flags, fails} -body {
    failure [inputs noflip-4 [list line $dice_tt "flipped_n2_stored0 = 0" ""]]
} -match glob -result "datasheet: no flipped_n2_stored0 in */$dice_tt"

test noflip-5 {a charge just past the search limit fails} -body {
    failure [inputs noflip-5 [list line $dice_ss "qcrit_n0_stored0_fc = 5.000000e+02" "qcrit_n0_stored0_fc = 5.000100e+02"]]
} -match glob -result "datasheet: qcrit_n0_stored0_fc is 500.01 fC in */$dice_ss, outside the search from 0 to 500 fC"

test noflip-6 {without flags, a charge just inside the search limit is a flip} -body {
    lassign [generate [inputs noflip-6 [list put $dice_tt strike_dice_no_flags.txt] \
        [list line $dice_tt "qcrit_n0_stored0_fc = 5.000000e+02" "qcrit_n0_stored0_fc = 4.998779e+02"]]] status message text
    list $status [row $text "Critical charge of dice_lat_1 (fC)" n0 0]
} -result {0 {n0 0 500 {no flip up to 500 fC}}}

test noflip-7 {a corner where no DICE case flipped has no least charge} -body {
    lassign [generate [inputs noflip-7 \
        [list line $dice_ss "qcrit_n0_stored1_fc = 2.513000e+02" "qcrit_n0_stored1_fc = 5.000000e+02"] \
        [list line $dice_ss "flipped_n0_stored1 = 1" "flipped_n0_stored1 = 0"] \
        [list line $dice_ss "qcrit_fc = 2.513000e+02" "qcrit_fc = 5.000000e+02"] \
        [list line $dice_ss "flipped = 1" "flipped = 0"]]] status message text
    list $status [row $text "Critical charge of dice_lat_1 (fC)" least]
} -result {0 {least either 288 {no flip up to 500 fC}}}

test noflip-8 {a reference that never flipped gives no test charge and fails} -body {
    set edits {}
    foreach {case value} {n0_stored0 8.301000e+00 n1_stored0 8.055000e+00 n0_stored1 7.912000e+00 n1_stored1 8.433000e+00} {
        lappend edits [list line $ref_tt "qcrit_${case}_fc = $value" "qcrit_${case}_fc = 5.000000e+02"] \
            [list line $ref_tt "flipped_$case = 1" "flipped_$case = 0"]
    }
    failure [inputs noflip-8 {*}$edits [list line $ref_tt "qcrit_fc = 7.912000e+00" "qcrit_fc = 5.000000e+02"] \
        [list line $ref_tt "flipped = 1" "flipped = 0"]]
} -match glob -result "datasheet: ref_lat_1 did not flip up to 500 fC in */$ref_tt, so there is no test charge"

test noflip-9 {a bench's flag that its cases contradict fails} -body {
    failure [inputs noflip-9 [list line $ref_tt "flipped = 1" "flipped = 0"]]
} -match glob -result "datasheet: flipped is 0 in */$ref_tt, which its cases contradict"

test noflip-10 {a DICE least that is not the least case fails} -body {
    failure [inputs noflip-10 [list line $dice_tt "qcrit_fc = 2.879000e+02" "qcrit_fc = 3.125000e+02"]]
} -match glob -result "datasheet: qcrit_fc is 312.5 in */$dice_tt but the least case is 287.9"

test noflip-11 {a DICE corner with no flip must print the search limit as its least} -body {
    failure [inputs noflip-11 \
        [list line $dice_ss "qcrit_n0_stored1_fc = 2.513000e+02" "qcrit_n0_stored1_fc = 5.000000e+02"] \
        [list line $dice_ss "flipped_n0_stored1 = 1" "flipped_n0_stored1 = 0"] \
        [list line $dice_ss "flipped = 1" "flipped = 0"]]
} -match glob -result "datasheet: qcrit_fc is 251.3 in */$dice_ss but the least case is 500"

# GUARDS
test guard-1 {a strike bench with an undecided case fails} -body {
    failure [inputs guard-1 [list line $dice_ss "undecided = 0" "undecided = 1"]]
} -match glob -result "datasheet: undecided is 1 in */$dice_ss, not 0, which voids the run"

test guard-2 {a leakage state that did not read back fails} -body {
    failure [inputs guard-2 [list line $leak_tt "kit_readback_errors = 0.000000e+00" "kit_readback_errors = 1.000000e+00"]]
} -match glob -result "datasheet: kit_readback_errors is 1 in */$leak_tt, not 0, which voids the run"

test guard-3 {the hot corner with a state that did not read back fails} -body {
    failure [inputs guard-3 [list line $hot_file "readback_errors = 0.000000e+00" "readback_errors = 2.000000e+00"]]
} -match glob -result "datasheet: readback_errors is 2 in */$hot_file, not 0, which voids the run"

test guard-4 {a guard that was not printed fails} -body {
    failure [inputs guard-4 [list line $ref_tt "wrong_sense = 0" ""]]
} -match glob -result "datasheet: no wrong_sense in */$ref_tt"

# WORST AND LEAST
proc leak_values {ours kit} {
    set values {}
    foreach state {d0_q0 d0_q1 d1_q0 d1_q1} mine $ours theirs $kit {
        lappend values ${state}_pw $mine kit_${state}_pw $theirs
    }
    set worst [tcl::mathfunc::max {*}$ours]
    set kit_worst [tcl::mathfunc::max {*}$kit]
    lappend values worst_pw $worst kit_worst_pw $kit_worst ratio_to_kit [expr {$worst / $kit_worst}]
}
set facts [dict get $datasheet::cells dice_lat_1]

test worst-1 {worst hold state first, the kit's last} -body {
    set result [datasheet::leakage [leak_values {12.0 10.4 11.2 8.9} {7.3 8.6 11.9 12.5}] run.log $facts]
    list [dict get $result ours_worst] [dict get $result kit_worst] [format %.4f [dict get $result ratio]]
} -result {12.0 12.5 0.9600}

test worst-2 {worst hold state last, the kit's first} -body {
    set result [datasheet::leakage [leak_values {8.9 10.4 11.2 12.0} {12.5 8.6 11.9 7.3}] run.log $facts]
    list [dict get $result ours_worst] [dict get $result kit_worst]
} -result {12.0 12.5}

test worst-3 {a printed worst just inside the agreement passes} -body {
    set values [leak_values {8.9 10.4 11.2 12.0} {12.5 8.6 11.9 7.3}]
    dict set values worst_pw 12.0011
    dict get [datasheet::leakage $values run.log $facts] ours_worst
} -result 12.0

test worst-4 {a printed worst just past the agreement fails} -body {
    set values [leak_values {8.9 10.4 11.2 12.0} {12.5 8.6 11.9 7.3}]
    dict set values worst_pw 12.0013
    list [catch {datasheet::leakage $values run.log $facts} message] $message
} -result {1 {worst_pw is 12.0013 in run.log but the worst state is 12.0}}

test worst-5 {a printed worst that is the best state fails} -body {
    set values [leak_values {8.9 10.4 11.2 12.0} {12.5 8.6 11.9 7.3}]
    dict set values kit_worst_pw 7.3
    list [catch {datasheet::leakage $values run.log $facts} message] $message
} -result {1 {kit_worst_pw is 7.3 in run.log but the worst state is 12.5}}

test worst-6 {a printed ratio that the worst states do not give fails} -body {
    set values [leak_values {8.9 10.4 11.2 12.0} {12.5 8.6 11.9 7.3}]
    dict set values ratio_to_kit [expr {12.5 / 12.0}]
    catch {datasheet::leakage $values run.log $facts}
} -result 1

test worst-7 {the kit's Liberty worst, first and last in the file} -body {
    set first [inputs worst-7a [list line $kit_tt {            value : 0.0070500000;} {            value : 0.0099000000;}]]
    set last [inputs worst-7b [list line $kit_tt {            value : 0.0076200000;} {            value : 0.0098000000;}]]
    lmap folder [list $first $last] {
        lindex [row [lindex [generate $folder] 2] "Worst hold state (pW)" $tt] end
    }
} -result {9.90 9.80}

test worst-8 {the worst in a whole run on made-up logs, first and last} -body {
    set first [inputs worst-8a \
        [list line $leak_tt "d0_q0_pw = 9.812000e+00" "d0_q0_pw = 1.300000e+01"] \
        [list line $leak_tt "worst_pw = 1.127000e+01" "worst_pw = 1.300000e+01"] \
        [list line $leak_tt "ratio_to_kit = 9.001597e-01" "ratio_to_kit = 1.038339e+00"]]
    set last [inputs worst-8b \
        [list line $leak_tt "d1_q1_pw = 8.905000e+00" "d1_q1_pw = 1.400000e+01"] \
        [list line $leak_tt "worst_pw = 1.127000e+01" "worst_pw = 1.400000e+01"] \
        [list line $leak_tt "ratio_to_kit = 9.001597e-01" "ratio_to_kit = 1.118211e+00"]]
    lmap folder [list $first $last] {
        lrange [row [lindex [generate $folder] 2] "Worst hold state (pW)" $tt] 1 3
    }
} -result {{13.0 12.5 1.04} {14.0 12.5 1.12}}

test least-1 {least critical charge first and last, cases that held left out} -body {
    list [datasheet::least {n0 {0 5.1 1 {}} n1 {0 7.2 1 6.3}}] [datasheet::least {n0 {0 {} 1 7.2} n1 {0 6.3 1 5.1}}]
} -result {5.1 5.1}

test least-2 {the reference's printed least that is not the least case fails} -body {
    failure [inputs least-2 [list line $ref_tt "qcrit_fc = 7.912000e+00" "qcrit_fc = 8.055000e+00"]]
} -match glob -result "datasheet: qcrit_fc is 8.055 in */$ref_tt but the least case is 7.912"

test least-3 {the reference's least first and last in a whole run} -body {
    set first [inputs least-3a [list line $ref_ss "qcrit_n0_stored0_fc = 6.204000e+00" "qcrit_n0_stored0_fc = 5.500000e+00"] \
        [list line $ref_ss "qcrit_fc = 5.987000e+00" "qcrit_fc = 5.500000e+00"] \
        [list line $dice_ss "ref_qcrit_fc = 5.987000e+00" "ref_qcrit_fc = 5.500000e+00"] \
        [list line $dice_ss "test_charge_fc = 5.987000e+01" "test_charge_fc = 5.500000e+01"]]
    set last [inputs least-3b [list line $ref_ss "qcrit_n1_stored1_fc = 6.320000e+00" "qcrit_n1_stored1_fc = 5.400000e+00"] \
        [list line $ref_ss "qcrit_fc = 5.987000e+00" "qcrit_fc = 5.400000e+00"] \
        [list line $dice_ss "ref_qcrit_fc = 5.987000e+00" "ref_qcrit_fc = 5.400000e+00"] \
        [list line $dice_ss "test_charge_fc = 5.987000e+01" "test_charge_fc = 5.400000e+01"]]
    lmap folder [list $first $last] {
        set text [lindex [generate $folder] 2]
        list [lindex [row $text "Critical charge of ref_lat_1 (fC)" least] end] \
            [lrange [lindex [rows $text "Strikes at the test charge"] 2] 1 2]
    }
} -result {{5.50 {5.50 55.0}} {5.40 {5.40 54.0}}}

# REFERENCE IN THE DICE DECK
test reference-1 {the DICE deck's reference within one bisection step of the reference's bench passes} -body {
    lassign [generate [inputs reference-1 [list line $dice_tt "ref_qcrit_fc = 7.912000e+00" "ref_qcrit_fc = 8.030000e+00"] \
        [list line $dice_tt "test_charge_fc = 7.912000e+01" "test_charge_fc = 8.030000e+01"]]] status message text
    list $status [lrange [lindex [rows $text "Strikes at the test charge"] 1] 1 2]
} -result {0 {8.03 80.3}}

test reference-2 {the DICE deck's reference just past one bisection step fails} -body {
    failure [inputs reference-2 [list line $dice_tt "ref_qcrit_fc = 7.912000e+00" "ref_qcrit_fc = 8.040000e+00"] \
        [list line $dice_tt "test_charge_fc = 7.912000e+01" "test_charge_fc = 8.040000e+01"]]
} -match glob -result "datasheet: ref_lat_1's critical charge is 8.04 fC in */$dice_tt but 7.912 fC in */$ref_tt"

test reference-3 {a test charge that is not ten times the reference's fails} -body {
    failure [inputs reference-3 [list line $dice_ss "test_charge_fc = 5.987000e+01" "test_charge_fc = 5.988000e+01"]]
} -match glob -result "datasheet: test_charge_fc is 59.88 in */$dice_ss, not 10 times ref_qcrit_fc (5.987)"

# CORNERS
test corner-1 {leakage at a supply other than 1.8 V fails} -body {
    failure [inputs corner-1 [list line $leak_ss "Circuit: * run at ss, 1.8 v, 100 c" "Circuit: * run at ss, 1.6 v, 100 c"]]
} -match glob -result "datasheet: */$leak_ss ran at 1.6 V, not 1.8 V"

test corner-2 {a kit Liberty named for the corner but at another temperature fails} -body {
    failure [inputs corner-2 [list line $kit_tt "    nom_temperature : 25.000000000;" "    nom_temperature : 100.000000000;"]]
} -match glob -result "datasheet: */$kit_tt is not at nom_temperature 25.0"

test corner-3 {a kit Liberty for the ss corner at 1.8 V is quoted} -body {
    set folder [inputs corner-3]
    set handle [open [file join $folder $kit_tt]]
    set text [string map {25.000000000 100.000000000 tt_025C ss_100C} [read $handle]]
    close $handle
    set handle [open [file join $folder kit_lib sky130_fd_sc_hd__ss_100C_1v80.lib] w]
    puts -nonewline $handle $text
    close $handle
    lindex [row [lindex [generate $folder] 2] "Worst hold state (pW)" $ss] end
} -result 8.73

test corner-4 {kit Liberty names and their corners} -body {
    set folder [file join $cases kit_lib]
    list [file tail [datasheet::kit_liberty $folder {process tt temp 25.0 vdd 1.8}]] \
        [datasheet::kit_liberty $folder {process ss temp 100.0 vdd 1.8}] \
        [file tail [datasheet::kit_liberty $folder {process ss temp 100.0 vdd 1.6}]] \
        [datasheet::kit_liberty $folder {process ff temp 125.0 vdd 1.8}]
} -result {sky130_fd_sc_hd__tt_025C_1v80.lib {} sky130_fd_sc_hd__ss_100C_1v60.lib {}}

test corner-5 {the Liberty power unit gives the factor to pW} -body {
    list [datasheet::power_unit {leakage_power_unit : "1pW";} x.lib] [datasheet::power_unit {leakage_power_unit : "10nW";} x.lib] \
        [catch {datasheet::power_unit {leakage_power_unit : "1fW";} x.lib}]
} -result {1.0 10000.0 1}

# SIGNOFF REPORT
test report-1 {a run that failed gives no page} -body {
    failure [inputs report-1 {line report.json { "version": "1.6c", "name": "purlin", "top": null, "verdict": "OPEN", "release": false, "not_run": [],} { "version": "1.6c", "name": "purlin", "top": null, "verdict": "FAIL", "release": false, "not_run": [],}}]
} -match glob -result {datasheet: signoff's run in */report.json ended FAIL, not PASS or OPEN}

test report-2 {a report of another configuration fails} -body {
    failure [inputs report-2 {line report.json { "version": "1.6c", "name": "purlin", "top": null, "verdict": "OPEN", "release": false, "not_run": [],} { "version": "1.6c", "name": "pcells", "top": null, "verdict": "OPEN", "release": false, "not_run": [],}}]
} -match glob -result {datasheet: */report.json is of the run pcells, not purlin}

# OUTPUT
test output-1 {a failed run leaves an earlier page as it was} -body {
    set folder [inputs output-1 [list drop $hot_file]]
    set handle [open [file join $folder out.rst] w]
    puts -nonewline $handle "earlier page"
    close $handle
    lassign [generate $folder] status message text
    list $status $text [glob -nocomplain -directory $folder *.partial]
} -result {1 {earlier page} {}}

test output-2 {an unknown option fails with the usage} -body {
    list [catch {exec [info nameofexecutable] $generator -wrong x dice_lat_1} message] [lindex [split $message \n] 0]
} -match glob -result {1 {datasheet: usage: tclsh doc/datasheet.tcl *}}

test output-3 {a cell without facts fails} -body {
    set folder [inputs output-3]
    list [catch {exec [info nameofexecutable] $generator -report [file join $folder report.json] maj3_1 [file join $folder out.rst]} message] \
        [lindex [split $message \n] 0]
} -result {1 {datasheet: no facts for cell maj3_1; cells known: dice_lat_1}}

test output-4 {a table entry left blank fails rather than being written} -body {
    list [catch {datasheet::table Area {a b} {{1 {}}}} message] $message
} -result {1 {table Area would have a blank entry in the row 1 | }}

# NUMBERS
test figure-format-1 {three significant figures, never in exponent form} -body {
    lmap value {124.982 15.0144 0.9001597 1517 12345 9.996 0.0166451 499.878 -3.14159} {datasheet::figure $value}
} -result {125 15.0 0.900 1520 12300 10.0 0.0166 500 -3.14}

cleanupTests
