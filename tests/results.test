package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] lib results.tcl]

set clean "x.test:\tTotal\t3\tPassed\t3\tSkipped\t0\tFailed\t0\n"
set failing "==== a-2 something FAILED\n==== a-2 FAILED\n\nx.test:\tTotal\t3\tPassed\t2\tSkipped\t0\tFailed\t1\n"

test counts-1 {a clean file gives its counts} -body {
    results::counts $clean
} -result {passed 3 skipped 0 failed 0 names {}}

test counts-2 {a failed case is named once} -body {
    dict get [results::counts $failing] names
} -result {a-2}

test counts-3 {output with no totals is an error} -body {
    results::counts "Error in startup script: boom\n"
} -returnCodes error -result {no tcltest totals}

test counts-4 {an empty output is an error} -body {
    results::counts ""
} -returnCodes error -result {no tcltest totals}

test counts-5 {totals that do not add up are an error} -body {
    results::counts "x.test:\tTotal\t4\tPassed\t2\tSkipped\t0\tFailed\t1\n"
} -returnCodes error -result {tcltest totals do not add up: 4 != 2 + 0 + 1}

test counts-6 {two totals lines are an error} -body {
    results::counts "$clean$clean"
} -returnCodes error -result {more than one tcltest totals line}

test counts-7 {a garbled totals line is an error} -body {
    results::counts "x.test:\tTotal\tthree\tPassed\t3\tSkipped\t0\tFailed\t0\n"
} -returnCodes error -result {no tcltest totals}

test counts-8 {more named failures than counted is an error} -body {
    results::counts "==== a-1 FAILED\n==== a-2 FAILED\nx.test:\tTotal\t2\tPassed\t1\tSkipped\t0\tFailed\t1\n"
} -returnCodes error -result {2 failed cases named but 1 counted}

cleanupTests
