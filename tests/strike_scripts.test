package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set scratch [file join $root build tests strike_scripts]
file mkdir $scratch

proc case_text {name} {
    set handle [open [file join $::root tests cases strike $name]]
    set text [read $handle]
    close $handle
    return $text
}

# One ngspice session on the made-up cell with the given control lines in
# place of CASE; returns its output.
proc strike_session {name lines} {
    set deck [string map [list SCRIPTS [file join $::root benches strike] CASE $lines] \
        [case_text fake_cell.sp]]
    set path [file join $::scratch $name.sp]
    set handle [open $path w]
    puts -nonewline $handle $deck
    close $handle
    catch {exec ngspice -b $path 2>@1} output
    return $output
}

proc single {stored struck charge settings} {
    set lines {}
    foreach {param value} $settings {
        append lines "alterparam $param = $value\n"
    }
    append lines "set stored = $stored\nset struck = ( $struck )\nlet strike_charge = $charge\n"
    append lines "source \$scripts/run.ctl\necho \"verdict \$case_result\"\n"
    return $lines
}

proc search {settings} {
    set lines {}
    foreach {param value} $settings {
        append lines "alterparam $param = $value\n"
    }
    append lines "source \$scripts/search.ctl\n"
    return $lines
}

# The value printed as "name = number", which must stand exactly once.
proc figure {output name} {
    set values [regexp -all -inline -line "^$name = (\\S+)$" $output]
    if {[llength $values] != 2} {
        return "[expr {[llength $values] / 2}] lines for $name"
    }
    return [lindex $values 1]
}

proc verdicts {output} {
    if {[regexp -line {^Error} $output line]} {
        return "ngspice: $line"
    }
    return [lmap {line verdict} [regexp -all -inline -line {^verdict (\w+)$} $output] {set verdict}]
}

proc within {value low high} {
    expr {[string is double -strict $value] && $value >= $low && $value <= $high}
}

# FLIPPED, HELD, UNDECIDED
test verdict-1 {Q 9.9 % of the rail short of the opposite rail is a flip} -body {
    set output [strike_session verdict_1 [single 0 0 20f {thr0_0 5f q_shift_end -0.099}]]
    list [verdicts $output] [figure $output undecided]
} -result {flipped 0}

test verdict-2 {Q 10.1 % of the rail short of the opposite rail is undecided} -body {
    set output [strike_session verdict_2 [single 0 0 20f {thr0_0 5f q_shift_end -0.101}]]
    list [verdicts $output] [figure $output undecided]
} -result {undecided 1}

test verdict-3 {a node 9.9 % of the rail off its written level still holds} -body {
    set output [strike_session verdict_3 [single 1 0 20f {n1_shift_end 0.099}]]
    list [verdicts $output] [figure $output undecided]
} -result {held 0}

test verdict-4 {a node 10.1 % of the rail off its written level is undecided} -body {
    set output [strike_session verdict_4 [single 1 0 20f {n1_shift_end 0.101}]]
    list [verdicts $output] [figure $output undecided]
} -result {undecided 1}

test verdict-5 {Q 10.1 % of the rail off its written level is undecided} -body {
    set output [strike_session verdict_5 [single 1 0 20f {q_shift_end -0.101}]]
    list [verdicts $output] [figure $output undecided]
} -result {undecided 1}

test verdict-6 {a node 10.1 % off its level before the strike is unwritten and counted} -body {
    set output [strike_session verdict_6 [single 1 1 20f {n0_shift_start -0.101}]]
    list [verdicts $output] [figure $output undecided]
} -result {unwritten 1}

test verdict-7 {a node 9.9 % off its level before the strike counts as written} -body {
    set output [strike_session verdict_7 [single 1 1 20f {n0_shift_start -0.099}]]
    list [verdicts $output] [figure $output undecided]
} -result {held 0}

test verdict-8 {undecided runs add up over a session} -body {
    set lines [single 1 0 20f {n1_shift_end 0.101}]
    append lines [single 1 0 20f {n1_shift_end 0}]
    append lines [single 1 0 20f {n1_shift_end 0.101}]
    set output [strike_session verdict_8 $lines]
    list [verdicts $output] [figure $output undecided]
} -result {{undecided held undecided} 2}

# FIRST MOVES
test sense-1 {a node at 1 pushed down and a node at 0 pushed up move the right way} -body {
    set output [strike_session sense_1 "[single 1 0 20f {}][single 1 1 20f {}]"]
    figure $output wrong_sense
} -result 0

test sense-2 {a swapped source counts one wrong move for each struck node} -body {
    set output [strike_session sense_2 "[single 1 0 20f {sense -1}][single 0 {0 1} 20f {sense -1}]"]
    figure $output wrong_sense
} -result 3

# INJECTED CHARGE
test charge-1 {a pulse 2.1 % too large is reported above the 2 % row} -body {
    set output [strike_session charge_1 [single 0 0 20f {scale 1.021}]]
    within [figure $output charge_error_pct] 2.05 2.15
} -result 1

test charge-2 {a pulse 1.9 % too large is reported below the 2 % row} -body {
    set output [strike_session charge_2 [single 0 0 20f {scale 1.019}]]
    within [figure $output charge_error_pct] 1.85 1.95
} -result 1

test charge-3 {the worst run is kept when it comes first} -body {
    set output [strike_session charge_3 "[single 0 0 20f {scale 1.03}][single 0 0 20f {scale 1.01}]"]
    within [figure $output charge_error_pct] 2.95 3.05
} -result 1

test charge-4 {the worst run is kept when it comes last} -body {
    set output [strike_session charge_4 "[single 0 0 20f {scale 1.01}][single 0 0 20f {scale 1.03}]"]
    within [figure $output charge_error_pct] 2.95 3.05
} -result 1

test charge-5 {current on a node that is not struck counts against the named charge} -body {
    set output [strike_session charge_5 [single 0 0 20f {stray 0.05}]]
    within [figure $output charge_error_pct] 4.95 5.05
} -result 1

# BISECTION
test search-1 {each case ends within one halving above its threshold} -body {
    set output [strike_session search_1 [search {thr0_0 100f thr1_0 50f thr0_1 200f thr1_1 300f}]]
    list [within [figure $output qcrit_n0_stored0_fc] 100 100.123] \
        [within [figure $output qcrit_n1_stored0_fc] 50 50.123] \
        [within [figure $output qcrit_n0_stored1_fc] 200 200.123] \
        [within [figure $output qcrit_n1_stored1_fc] 300 300.123] \
        [figure $output flipped_n0_stored0] [figure $output flipped_n1_stored1]
} -result {1 1 1 1 1 1}

test search-2 {the least case is kept when it comes after a larger one} -body {
    set output [strike_session search_2 [search {thr0_0 100f thr1_0 50f thr0_1 200f thr1_1 300f}]]
    list [within [figure $output qcrit_fc] 50 50.123] [figure $output flipped]
} -result {1 1}

test search-3 {the least case is kept when it comes first} -body {
    set output [strike_session search_3 [search {thr0_0 50f thr1_0 100f thr0_1 200f thr1_1 300f}]]
    list [within [figure $output qcrit_fc] 50 50.123] [figure $output flipped]
} -result {1 1}

test search-4 {the least case is found under the other stored value} -body {
    set output [strike_session search_4 [search {thr0_0 100f thr1_0 50f thr0_1 200f thr1_1 30f}]]
    within [figure $output qcrit_fc] 30 30.123
} -result 1

test search-5 {a cell that never flips prints the search limit and flipped = 0} -body {
    set output [strike_session search_5 [search {thr0_0 600f thr1_0 600f thr0_1 600f thr1_1 600f}]]
    list [figure $output qcrit_fc] [figure $output flipped] \
        [figure $output qcrit_n1_stored1_fc] [figure $output flipped_n1_stored1] [figure $output undecided]
} -result {500 0 500 0 0}

test search-6 {a threshold just under the search limit is found} -body {
    set output [strike_session search_6 [search {thr0_0 600f thr1_0 600f thr0_1 600f thr1_1 499.8f}]]
    list [figure $output qcrit_fc] [figure $output flipped] \
        [figure $output flipped_n1_stored1] [figure $output flipped_n0_stored1]
} -result {499.878 1 1 0}

test search-7 {the search runs exactly 12 halvings for each case} -body {
    set output [strike_session search_7 [search {thr0_0 100f thr1_0 50f thr0_1 200f thr1_1 300f}]]
    regexp -all -line {^strike xfake } $output
} -result 48

# MISSING AND GARBLED INPUT
test input-1 {a strike without the source tag fails in ngspice} -body {
    set lines [string map {"set tag = fake" ""} [single 0 0 20f {}]]
    set output [strike_session input_1 "unset tag\n$lines"]
    regexp -line {^Error} $output
} -result 1

test input-2 {a node list that is not numbers fails in ngspice} -body {
    set output [strike_session input_2 "set nodes = ( zero one )\n[single 0 0 20f {}]"]
    regexp -line {^Error} $output
} -result 1

test input-3 {a strike on a node the cell does not have fails in ngspice} -body {
    set output [strike_session input_3 [single 0 2 20f {}]]
    regexp -line {^Error} $output
} -result 1

cleanupTests
