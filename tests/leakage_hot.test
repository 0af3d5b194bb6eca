package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases leakage_hot]
set scratch [file join $root build tests leakage_hot]
file mkdir $scratch

source [file join $root tools leakage_hot.tcl]
set expected [dict get $benches leak_dice_lat_1 figures]
set hot [dict get $corners $hot_corner]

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

test abort-1 {a run whose analysis aborted fails though every figure is there} -body {
    read_figures [edited clean.out {"@char done" "doAnalyses: OP:  Timestep too small\nop simulation(s) aborted\n@char done"}] leak_test $expected
} -returnCodes error -match glob -result {ngspice reported: doAnalyses: OP:  Timestep too small; op simulation(s) aborted}

# FORMAT
test format-1 {three significant digits, counts as integers} -body {
    lmap {name value} {a_pw 9.4364 a_pw 275.88 a_pw 0.070648 a_pw 3904.99 a_pw 9.996 readback_errors 0.0} {
        figure_text $name $value
    }
} -result {9.44 276 0.0706 3900 10.0 0}

test format-2 {the figure file says which command wrote it} -body {
    set figures [read_figures [case_text clean.out] leak_test $expected]
    lrange [split [figures_file leak_test $figures $hot] \n] 0 1
} -result {{# written by tclsh tools/leakage_hot.tcl (make leakage-hot) from benches/leak_test.sp at ff 125 C 1.8 V} {readback_errors = 0.000000e+00}}

# DECK
test deck-1 {header, cells, one thread and the end line} -body {
    set lines [split [hot_deck [case_text deck.sp] leak_test {a.spice b.spice} $hot] \n]
    set temp [lsearch -exact $lines ".temp 125"]
    list [lindex $lines 0] [lrange $lines $temp [expr {$temp + 4}]] [lrange $lines end-3 end-1] [llength [lsearch -all $lines "set num_threads=1"]]
} -result [list "bench deck made up as a test input of tests/leakage_hot.test, ff 125 C 1.8 V, written by tclsh tools/leakage_hot.tcl from benches/leak_test.sp" \
    {{.temp 125} {.option gmin=1e-15 abstol=1e-15} {.param vdd=1.8} {.include "a.spice"} {.include "b.spice"}} \
    {{print load_pw} {echo "@char done"} .endc} 1]

test deck-2 {the models are the kit's FET files at ff, with the special FETs of its cells} -body {
    set lines [split [hot_deck [case_text deck.sp] leak_test {} $hot] \n]
    set includes [lmap line [lsearch -all -inline -regexp $lines {^\.include }] {
        regexp -inline {[^/"]+(?="$)} $line
    }]
    list [lrange $lines 1 5] [join $includes \n] [lsearch -all -regexp $lines {^\.lib\M}]
} -result [list {{.param MC_MM_SWITCH=0} {.param MC_PR_SWITCH=0} {.param corner_factor=1} {.param process_mc_factor=1} {.param mismatch_factor=1}} \
    [join {parameters_fet_ff.spice parameters_res_nom.spice parameters_cap_nom.spice models_global.spice models_fet.spice
        sky130_fd_pr__special_nfet_01v8__ff.pm3.spice sky130_fd_pr__special_nfet_01v8__mismatch.corner.spice
        sky130_fd_pr__special_pfet_01v8_hvt__ff.pm3.spice sky130_fd_pr__special_pfet_01v8_hvt__mismatch.corner.spice} \n] {}]

test deck-3 {a deck with its own include fails} -body {
    hot_deck [edited deck.sp {"rload" ".include cells.spice\nrload"}] leak_test {} $hot
} -returnCodes error -result {benches/leak_test.sp has its own .include line; the runner supplies it}

test deck-4 {a deck that sets vdd fails} -body {
    hot_deck [edited deck.sp {"rload" ".param vdd=1.6\nrload"}] leak_test {} $hot
} -returnCodes error -result {benches/leak_test.sp sets vdd; the runner supplies it}

test deck-5 {a deck without a control section fails} -body {
    hot_deck [edited deck.sp {".control\n" "" ".endc\n" ""}] leak_test {} $hot
} -returnCodes error -result {benches/leak_test.sp needs exactly one .control section}

test deck-6 {a deck that sets one thread itself gets no second line} -body {
    set lines [split [hot_deck [edited deck.sp {".control\n" ".control\nset num_threads=1\n"}] leak_test {} $hot] \n]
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
    set lines [split [replace_block [case_text doc.rst] leak_test [doc_block leak_test $figures {at commit "Title"} $hot]] \n]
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
    set block [doc_block leak_test $figures {at commit "Title"} $hot]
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
    set text [replace_block [case_text doc.rst] leak_test [doc_block leak_test $figures {at commit "Title"} $hot]]
    stale_figures $text leak_test [doc_block leak_test $figures {at commit "Other"} $hot]
} -result {}

test check-2 {a doc figure that the run no longer gives fails} -body {
    set figures [read_figures [case_text clean.out] leak_test $expected]
    set text [replace_block [case_text doc.rst] leak_test [doc_block leak_test $figures {at commit "Title"} $hot]]
    dict set figures worst_pw 2.760000e+02
    stale_figures $text leak_test [doc_block leak_test $figures {at commit "Title"} $hot]
} -returnCodes error -result {doc/leakage.rst gives other figures for leak_test than this run; run make leakage-hot and commit}

test check-3 {a doc block with no table fails} -body {
    set figures [read_figures [case_text clean.out] leak_test $expected]
    stale_figures [case_text doc.rst] leak_test [doc_block leak_test $figures {at commit "Title"} $hot]
} -returnCodes error -result {no table in the block}

test check-4 {a doc with no block fails} -body {
    set figures [read_figures [case_text clean.out] leak_test $expected]
    stale_figures [case_text doc_no_end.rst] leak_test [doc_block leak_test $figures {at commit "Title"} $hot]
} -returnCodes error -result {doc/leakage.rst has no single block for leak_test}

# KIT NETLIST
test subckt-1 {only the named cell is copied, continuation joined and '#' dropped} -body {
    split [kit_subckt [case_text kit_netlist.spice] lib__cell_1] \n
} -result {{.subckt lib__cell_1 A B VGND VNB VPB VPWR Y} {X0 a_27_47 A VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u} {X1 Y B a_27_47 VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u} {X2 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=640000u l=150000u} .ends}

test subckt-2 {a cell whose name begins another's is found alone} -body {
    lindex [split [kit_subckt [case_text kit_netlist.spice] lib__cell_10] \n] 0
} -result {.subckt lib__cell_10 A Y VGND VNB VPB VPWR}

test subckt-3 {a cell the netlist lacks fails} -body {
    kit_subckt [case_text kit_netlist.spice] lib__cell_3
} -returnCodes error -result {the kit's netlist holds 0 subcircuits named lib__cell_3}

test subckt-4 {a cell given twice fails} -body {
    set text [case_text kit_netlist.spice]
    kit_subckt "$text\n$text" lib__cell_2
} -returnCodes error -result {the kit's netlist holds 2 subcircuits named lib__cell_2}

test subckt-5 {a cell cut short of its .ends fails} -body {
    set text [case_text kit_netlist.spice]
    kit_subckt [string range $text 0 [expr {[string last .ends $text] - 1}]] lib__cell_2
} -returnCodes error -result {the kit's subcircuit lib__cell_2 has no .ends}

test subckt-6 {a cell that runs into the next one fails} -body {
    kit_subckt [edited kit_netlist.spice {"VPWR Y\nX0 a_27_47# A VGND VNB sky130_fd_pr__nfet_01v8 w=420000u\n+ l=150000u\nX1 Y B a_27_47# VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u\nX2 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=640000u l=150000u\n.ends" "VPWR Y\n"}] lib__cell_1
} -returnCodes error -result {the kit's subcircuit lib__cell_1 holds another .subckt before its .ends}

test subckt-7 {a cell without devices fails} -body {
    kit_subckt ".subckt lib__empty A\n* nothing\n.ends\n" lib__empty
} -returnCodes error -result {the kit's subcircuit lib__empty has no devices}

test bare-1 {diffusions go in either case, W, L and the rest stay} -body {
    lrange [split [bare_diffusions [case_text extracted.spice]] \n] 2 4
} -result {{X0 a_27_47 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15} {X1 Y B a_27_47 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15} {Cw0 A VGND 1.886e-17}}

test bare-2 {a netlist with no diffusions to take out fails} -body {
    bare_diffusions [kit_subckt [case_text kit_netlist.spice] lib__cell_1]
} -returnCodes error -result {no device of the extracted netlist has diffusion areas to take out}

# CROSS-CHECKS
# Three runs of one corner, all alike, which a test then edits.
proc runs_alike {} {
    set figures [read_figures [case_text clean.out] leak_test $::expected]
    dict create extracted $figures netlist $figures bare $figures
}

test states-1 {the hold states come from the kit figures, in order} -body {
    bench_states $expected
} -result {d0_q0 d0_q1 d1_q0 d1_q1}

test states-2 {a bench without kit state figures fails} -body {
    bench_states {worst_pw ratio_to_kit}
} -returnCodes error -result {no kit_dX_qY_pw figures listed}

test same-1 {our cell 0.99 % apart between runs passes} -body {
    set runs [runs_alike]
    dict set runs netlist d1_q0_pw [expr {275 * 1.0099}]
    same_cell leak_test tt $runs [bench_states $expected]
} -result {}

test same-2 {our cell 1.01 % apart in the netlist run fails} -body {
    set runs [runs_alike]
    dict set runs netlist d1_q0_pw [expr {275 * 1.0101}]
    same_cell leak_test tt $runs [bench_states $expected]
} -returnCodes error -match glob -result {leak_test at tt: d1_q0_pw of our cell is 1.01 % apart between the netlist and extracted runs}

test same-3 {our cell 1.01 % low in the bare run fails} -body {
    set runs [runs_alike]
    dict set runs bare d0_q0_pw [expr {210 * 0.9899}]
    same_cell leak_test ss $runs [bench_states $expected]
} -returnCodes error -match glob -result {leak_test at ss: d0_q0_pw of our cell is 1.01 % apart between the bare and extracted runs}

test agree-1 {the bare extraction 0.99 % above the netlist passes} -body {
    set runs [runs_alike]
    dict set runs bare kit_d0_q1_pw [expr {3500 * 1.0099}]
    bare_agrees leak_test ff $runs [bench_states $expected]
} -result {}

test agree-2 {the bare extraction 1.01 % above the netlist fails} -body {
    set runs [runs_alike]
    dict set runs bare kit_d0_q1_pw [expr {3500 * 1.0101}]
    bare_agrees leak_test ff $runs [bench_states $expected]
} -returnCodes error -match glob -result {leak_test at ff: kit_d0_q1_pw is 1.01 % apart between the bare extraction and the kit's netlist, over 1 %}

test agree-3 {the netlist 1.01 % above the bare extraction fails} -body {
    set runs [runs_alike]
    dict set runs netlist kit_d1_q1_pw [expr {3800 * 1.0102}]
    bare_agrees leak_test ff $runs [bench_states $expected]
} -returnCodes error -match glob -result {leak_test at ff: kit_d1_q1_pw is 1.01 % apart between the bare extraction and the kit's netlist, over 1 %}

test percent-1 {a base of zero cannot be compared} -body {
    percent_apart 1.0 0
} -returnCodes error -result {cannot compare 1.0 with 0}

test percent-2 {a figure that is not a number cannot be compared} -body {
    percent_apart abc 1.0
} -returnCodes error -result {cannot compare abc with 1.0}

# KIT BLOCK
# Runs at every corner in which the extraction reads twice the netlist at
# d0_q0, so the ratio column shows which way it was taken.
proc kit_results {} {
    set results [dict create]
    dict for {name corner} $::corners {
        set runs [runs_alike]
        dict set runs netlist kit_d0_q0_pw 1500.0
        dict set runs bare kit_d0_q0_pw 1500.0
        dict set results $name $runs
    }
    return $results
}

test kit-1 {state rows give extraction over netlist} -body {
    set lines [kit_block leak_test lib__cell_1 [bench_states $expected] [kit_results] {at commit "Title"}]
    lsearch -inline -all -glob $lines {*"tt, 25 C", 0, 0,*}
} -result {{   "tt, 25 C", 0, 0, 3000, 1500, 1500, 2.00}}

test kit-2 {every corner has its worst row and our worst against both} -body {
    set lines [kit_block leak_test lib__cell_1 [bench_states $expected] [kit_results] {at commit "Title"}]
    list [lsearch -inline -all -glob $lines {*"worst"*}] [lsearch -inline -all -glob $lines {*"ss, 100 C", 275*}]
} -result {{{   "tt, 25 C", "worst", "", 3900, 3900, 3900, 1.00} {   "ss, 100 C", "worst", "", 3900, 3900, 3900, 1.00} {   "ff, 125 C", "worst", "", 3900, 3900, 3900, 1.00}} {{   "ss, 100 C", 275, 0.0705, 0.0705}}}

test kit-3 {a moved figure in a csv-table block is found} -body {
    set results [kit_results]
    set block [kit_block leak_test lib__cell_1 [bench_states $expected] $results {at commit "Title"}]
    set text [replace_block [case_text doc.rst] leak_test $block]
    dict set results ss netlist kit_d1_q0_pw 3910.0
    stale_figures $text leak_test [kit_block leak_test lib__cell_1 [bench_states $expected] $results {at commit "Title"}]
} -returnCodes error -result {doc/leakage.rst gives other figures for leak_test than this run; run make leakage-hot and commit}

test kit-4 {a corner without runs fails} -body {
    set results [kit_results]
    dict unset results ff
    kit_block leak_test lib__cell_1 [bench_states $expected] $results {at commit "Title"}
} -returnCodes error -match glob -result {key "ff" not known in dictionary}

test run-1 {the extracted run at the hot corner keeps the bench's own name} -body {
    list [run_name leak_test ff extracted] [run_name leak_test tt extracted] [run_name leak_test ff netlist]
} -result {leak_test leak_test_extracted_tt leak_test_netlist_ff}

test deck-7 {a run at tt gets the tt models and 25 C} -body {
    set lines [split [hot_deck [case_text deck.sp] leak_test {} [dict get $corners tt]] \n]
    list [regexp -inline {parameters_fet_\w+} [lsearch -inline -regexp $lines {parameters_fet_}]] \
        [lsearch -inline -regexp $lines {^\.temp }]
} -result {parameters_fet_tt {.temp 25}}

# REAL RUN
test child-1 {the runner exits non-zero without a PDK} -body {
    list [catch {exec env -u PDK_ROOT tclsh [file join $::root tools leakage_hot.tcl] 2>@1} message] [lindex [split $message \n] 0]
} -result {1 {leakage_hot: PDK_ROOT is not set}}

cleanupTests
