package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases leakage_hot]
set scratch [file join $root build tests leakage_hot]
file mkdir $scratch

source [file join $root tools leakage_hot.tcl]
set expected [dict get $benches leak_dice_lat_1 figures]

# The tool's fail exits, which would end this file. Here it raises the same
# message instead, and child-1 checks the real exit.
proc fail {message} {
    return -code error $message
}

proc case_text {name} {
    fileutil::cat [file join $::cases $name]
}

# Apply string edits to a case, which must each change it.
proc edited {name edits} {
    set text [case_text $name]
    foreach {old new} $edits {
        if {[string first $old $text] < 0} {
            error "edit not found in $name: $old"
        }
        set text [string map [list $old $new] $text]
    }
    return $text
}

# FIGURES
test figures-1 {a clean log gives every figure in the listed order} -body {
    set figures [read_figures [case_text clean.out] leak_test $expected]
    list [expr {[dict keys $figures] eq [lrange $expected 0 end]}] [dict get $figures worst_pw] [dict get $figures ratio_to_kit]
} -result {1 2.750000e+02 7.051282e-02}

test figures-2 {a missing figure fails} -body {
    read_figures [case_text missing_figure.out] leak_test $expected
} -returnCodes error -result {leak_test: no figure kit_worst_pw}

test figures-3 {an ngspice error line fails} -body {
    read_figures [case_text error.out] leak_test $expected
} -returnCodes error -result {ngspice reported: Error: no such vector xdut_d0_q0.n4}

test figures-4 {a garbled value fails} -body {
    read_figures [case_text garbled.out] leak_test $expected
} -returnCodes error -result {leak_test: unreadable figure line: worst_pw = 2.75000Oe+02}

test figures-5 {a value of nan fails} -body {
    read_figures [edited clean.out {"offsum_pw = 2.700000e+02" "offsum_pw = nan"}] leak_test $expected
} -returnCodes error -result {leak_test: unreadable figure line: offsum_pw = nan}

test figures-6 {an empty value fails} -body {
    read_figures [edited clean.out {"best_pw = 1.600000e+02" "best_pw = "}] leak_test $expected
} -returnCodes error -result {leak_test: unreadable figure line: best_pw =}

test figures-7 {a figure printed twice fails} -body {
    read_figures [edited clean.out {"d0_q0_pw = 2.100000e+02" "d0_q0_pw = 2.100000e+02\nd0_q0_pw = 2.100000e+02"}] leak_test $expected
} -returnCodes error -result {leak_test: figure d0_q0_pw printed twice}

test figures-8 {a figure not listed for the bench fails} -body {
    read_figures [edited clean.out {"@char done" "d2_q0_pw = 1.0e+02\n@char done"}] leak_test $expected
} -returnCodes error -result {leak_test: figure d2_q0_pw is not listed for this bench}

test figures-9 {a log cut before its end line fails} -body {
    read_figures [edited clean.out {"@char done" ""}] leak_test $expected
} -returnCodes error -result {ngspice stopped before the end of its deck}

test figures-10 {a run outside the kit's compatibility mode fails} -body {
    read_figures [edited clean.out {"Note: Compatibility modes selected: hs a" "Note: No compatibility mode selected!"}] leak_test $expected
} -returnCodes error -result {leak_test: ngspice did not run in the kit's HSPICE compatibility mode (no .spiceinit read)}

test readback-1 {one state of our cell not held fails} -body {
    read_figures [edited clean.out {"\nreadback_errors = 0.000000e+00" "\nreadback_errors = 1.000000e+00"}] leak_test $expected
} -returnCodes error -result {leak_test: readback_errors = 1.000000e+00, so a state did not hold}

test readback-2 {one state of the kit cell not held fails} -body {
    read_figures [edited clean.out {"kit_readback_errors = 0.000000e+00" "kit_readback_errors = 1.000000e+00"}] leak_test $expected
} -returnCodes error -result {leak_test: kit_readback_errors = 1.000000e+00, so a state did not hold}

# FORMAT
test format-1 {three significant digits, counts as integers} -body {
    lmap {name value} {a_pw 9.4364 a_pw 275.88 a_pw 0.070648 a_pw 3904.99 a_pw 9.996 readback_errors 0.0} {
        figure_text $name $value
    }
} -result {9.44 276 0.0706 3905 10.0 0}

test format-2 {the figure file says which command wrote it} -body {
    set figures [read_figures [case_text clean.out] leak_test $expected]
    lrange [split [figures_file leak_test $figures] \n] 0 1
} -result {{# written by tclsh tools/leakage_hot.tcl (make leakage-hot) from benches/leak_test.sp at ff 125 C 1.8 V} {readback_errors = 0.000000e+00}}

# DECK
test deck-1 {header, cells, one thread and the end line} -body {
    set lines [split [hot_deck [case_text deck.sp] leak_test {a.spice b.spice}] \n]
    list [lindex $lines 0] [lrange $lines 2 6] [lrange $lines end-3 end-1] [llength [lsearch -all $lines "set num_threads=1"]]
} -result [list "bench deck made up as a test input of tests/leakage_hot.test, ff 125 C 1.8 V, written by tclsh tools/leakage_hot.tcl from benches/leak_test.sp" \
    {{.temp 125} {.option gmin=1e-15 abstol=1e-15} {.param vdd=1.8} {.include "a.spice"} {.include "b.spice"}} \
    {{print load_pw} {echo "@char done"} .endc} 1]

test deck-2 {the models come from the kit's combined library at ff} -body {
    lindex [split [hot_deck [case_text deck.sp] leak_test {}] \n] 1
} -match glob -result {.lib "*/sky130A/libs.tech/combined/sky130.lib.spice" ff}

test deck-3 {a deck with its own include fails} -body {
    hot_deck [edited deck.sp {"rload" ".include cells.spice\nrload"}] leak_test {}
} -returnCodes error -result {benches/leak_test.sp has its own .include line; the runner supplies it}

test deck-4 {a deck that sets vdd fails} -body {
    hot_deck [edited deck.sp {"rload" ".param vdd=1.6\nrload"}] leak_test {}
} -returnCodes error -result {benches/leak_test.sp sets vdd; the runner supplies it}

test deck-5 {a deck without a control section fails} -body {
    hot_deck [edited deck.sp {".control\n" "" ".endc\n" ""}] leak_test {}
} -returnCodes error -result {benches/leak_test.sp needs exactly one .control section}

test deck-6 {a deck that sets one thread itself gets no second line} -body {
    set lines [split [hot_deck [edited deck.sp {".control\n" ".control\nset num_threads=1\n"}] leak_test {}] \n]
    llength [lsearch -all $lines "set num_threads=1"]
} -result 1

# DOC BLOCK
test figures-10 {an off-device sum just past its limit fails} -body {
    read_figures [edited clean.out {"offsum_error_pct = 1.818182e+00" "offsum_error_pct = 1.001000e+01"}] leak_test $expected
} -returnCodes error -result {leak_test: offsum_error_pct = 1.001000e+01, over 10 %}

test figures-11 {an off-device sum just inside its limit passes} -body {
    dict get [read_figures [edited clean.out {"offsum_error_pct = 1.818182e+00" "offsum_error_pct = 9.990000e+00"}] leak_test $expected] offsum_error_pct
} -result 9.990000e+00

test block-1 {the block goes between the markers and the rest stays} -body {
    set figures [read_figures [case_text clean.out] leak_test $expected]
    set original [split [case_text doc.rst] \n]
    set lines [split [replace_block [case_text doc.rst] leak_test [doc_block leak_test $figures {at commit "Title"}]] \n]
    set begin [lsearch -exact $lines ".. leakage-hot leak_test begin"]
    set end [lsearch -exact $lines ".. leakage-hot leak_test end"]
    set worst [lsearch -exact $lines "   * - worst_pw"]
    list [expr {[lrange $lines 0 $begin] eq [lrange $original 0 7]}] \
        [expr {[lrange $lines $end end] eq [lrange $original 11 end]}] \
        [lindex $lines [expr {$begin + 1}]] [string range [lindex $lines [expr {$begin + 2}]] 0 9] \
        [lindex $lines [expr {$worst + 1}]] [lsearch -exact $lines "old figures"]
} -result {1 1 {} {Written by} {     - 275} -1}

test block-2 {replacing twice gives the same text} -body {
    set figures [read_figures [case_text clean.out] leak_test $expected]
    set block [doc_block leak_test $figures {at commit "Title"}]
    set once [replace_block [case_text doc.rst] leak_test $block]
    expr {[replace_block $once leak_test $block] eq $once}
} -result 1

test block-3 {a missing begin marker fails} -body {
    replace_block [edited doc.rst {".. leakage-hot leak_test begin\n" ""}] leak_test {new}
} -returnCodes error -result {doc/leakage.rst needs one '.. leakage-hot leak_test begin' and one '.. leakage-hot leak_test end' line, found 0 and 1}

test block-4 {a missing end marker fails} -body {
    replace_block [case_text doc_no_end.rst] leak_test {new}
} -returnCodes error -result {doc/leakage.rst needs one '.. leakage-hot leak_test begin' and one '.. leakage-hot leak_test end' line, found 1 and 0}

test block-5 {markers in the wrong order fail} -body {
    replace_block [edited doc.rst {"leak_test begin" "leak_test END" "leak_test end" "leak_test begin" "leak_test END" "leak_test end"}] leak_test {new}
} -returnCodes error -result {doc/leakage.rst has the end marker of leak_test before its begin marker}

test block-6 {markers of another bench do not count} -body {
    replace_block [case_text doc.rst] leak_other {new}
} -returnCodes error -result {doc/leakage.rst needs one '.. leakage-hot leak_other begin' and one '.. leakage-hot leak_other end' line, found 0 and 0}

test block-7 {a second block of the same bench fails} -body {
    set text [case_text doc.rst]
    replace_block "$text\n.. leakage-hot leak_test begin\n\n.. leakage-hot leak_test end" leak_test {new}
} -returnCodes error -result {doc/leakage.rst needs one '.. leakage-hot leak_test begin' and one '.. leakage-hot leak_test end' line, found 2 and 2}

test check-1 {the doc written from a run agrees with that run} -body {
    set figures [read_figures [case_text clean.out] leak_test $expected]
    set text [replace_block [case_text doc.rst] leak_test [doc_block leak_test $figures {at commit "Title"}]]
    stale_figures $text leak_test [doc_block leak_test $figures {at commit "Other"}]
} -result {}

test check-2 {a doc figure that the run no longer gives fails} -body {
    set figures [read_figures [case_text clean.out] leak_test $expected]
    set text [replace_block [case_text doc.rst] leak_test [doc_block leak_test $figures {at commit "Title"}]]
    dict set figures worst_pw 2.760000e+02
    stale_figures $text leak_test [doc_block leak_test $figures {at commit "Title"}]
} -returnCodes error -result {doc/leakage.rst gives other figures for leak_test than this run; run make leakage-hot and commit}

test check-3 {a doc block with no table fails} -body {
    set figures [read_figures [case_text clean.out] leak_test $expected]
    stale_figures [case_text doc.rst] leak_test [doc_block leak_test $figures {at commit "Title"}]
} -returnCodes error -result {no list-table in the block}

test check-4 {a doc with no block fails} -body {
    set figures [read_figures [case_text clean.out] leak_test $expected]
    stale_figures [case_text doc_no_end.rst] leak_test [doc_block leak_test $figures {at commit "Title"}]
} -returnCodes error -result {doc/leakage.rst has no single block for leak_test}

# REAL RUN
test child-1 {the runner exits non-zero without a PDK} -body {
    list [catch {exec env -u PDK_ROOT tclsh [file join $::root tools leakage_hot.tcl] 2>@1} message] [lindex [split $message \n] 0]
} -result {1 {leakage_hot: PDK_ROOT is not set}}

cleanupTests
