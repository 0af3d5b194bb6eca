namespace eval results {}

# Counts and failed case names from one tcltest file's output. Output without
# exactly one totals line, or with totals that do not add up, is an error.
proc results::counts {output} {
    set totals [regexp -all -inline -line {^.*:\s+Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)\s*$} $output]
    if {[llength $totals] == 0} {
        error "no tcltest totals"
    }
    if {[llength $totals] != 5} {
        error "more than one tcltest totals line"
    }
    lassign $totals -> total passed skipped failed
    if {$passed + $skipped + $failed != $total} {
        error "tcltest totals do not add up: $total != $passed + $skipped + $failed"
    }
    set names {}
    foreach {all name} [regexp -all -inline -line {^==== (\S+) FAILED$} $output] {
        if {$name ni $names} {lappend names $name}
    }
    if {[llength $names] > $failed} {
        error "[llength $names] failed cases named but $failed counted"
    }
    return [dict create passed $passed skipped $skipped failed $failed names $names]
}
