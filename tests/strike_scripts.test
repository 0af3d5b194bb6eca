package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set scratch [file join $root build tests strike_scripts]
file delete -force $scratch
file mkdir $scratch

# The scripts run from a copy whose path holds capitals and a space, as a
# user's checkout may, because ngspice folds control lines to lower case.
set scripts [file join $scratch "Strike Scripts"]
file copy [file join $root benches strike] $scripts

proc case_text {name} {
    set handle [open [file join $::root tests cases strike $name]]
    set text [read $handle]
    close $handle
    return $text
}

# One ngspice session on the made-up cell with the given control lines in
# place of CASE; returns its output.
proc strike_session {name lines} {
    set deck [string map [list SCRIPTS $::scripts CASE $lines] \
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
    append lines "source \$scripts/run.ctl\necho \"verdict \$case_result\"\necho \"glitch \$case_glitch\"\n"
    return $lines
}

proc search {settings {extra {}}} {
    set lines {}
    foreach {param value} $settings {
        append lines "alterparam $param = $value\n"
    }
    append lines "$extra\nsource \$scripts/search.ctl\n"
    return $lines
}

proc params {settings} {
    set lines {}
    foreach {param value} $settings {
        append lines "alterparam $param = $value\n"
    }
    return $lines
}

# Single strikes at a 20 fC test charge on both nodes and stored values.
proc singles {settings} {
    return "[params $settings]let test_charge = 20f\nsource \$scripts/single.ctl\n"
}

# Strikes at a 20 fC test charge at 12 times from 200 ps before the made-up GATE fall
# to 75 ps after it, 25 ps apart.
proc window {settings} {
    append lines [params $settings] "let test_charge = 20f\n" \
        "let window_from = -200p\nlet window_step = 25p\nlet window_points = 12\n" \
        "source \$scripts/window.ctl\n"
    return $lines
}

proc glitches {output} {
    lmap {line glitch} [regexp -all -inline -line {^glitch (\S+)$} $output] {set glitch}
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

# Q GLITCH
# A glitch of height h (fraction of the rail) with 10 ps ramps around a 100 ps top is past
# mid-rail for 100 + 20*(1 - 0.5/h) ps.
test glitch-1 {Q 51 % of the rail toward the other rail is timed from its mid-rail crossings} -body {
    set output [strike_session glitch_1 [single 0 0 20f {glitch 0.51}]]
    list [verdicts $output] [within [glitches $output] 100.3 100.5]
} -result {held 1}

test glitch-2 {Q 49 % of the rail toward the other rail is no glitch} -body {
    set output [strike_session glitch_2 [single 0 0 20f {glitch 0.49}]]
    list [verdicts $output] [glitches $output]
} -result {held 0}

test glitch-3 {with 1 stored the glitch is timed below mid-rail} -body {
    set output [strike_session glitch_3 "[single 1 1 20f {glitch 0.51}][single 1 1 20f {glitch 0.49}]"]
    list [within [lindex [glitches $output] 0] 100.3 100.5] [lindex [glitches $output] 1]
} -result {1 0}

test glitch-4 {a Q that stays past mid-rail counts to the end of the run} -body {
    set output [strike_session glitch_4 [single 0 0 20f {q_shift_end 0.6}]]
    list [verdicts $output] [within [glitches $output] 458.2 458.5]
} -result {undecided 1}

test glitch-5 {a flip counts from the crossing to the end of the run} -body {
    set output [strike_session glitch_5 [single 0 0 20f {thr0_0 5f}]]
    list [verdicts $output] [within [glitches $output] 474.9 475.1]
} -result {flipped 1}

test glitch-6 {time past mid-rail before the strike is not counted} -body {
    set output [strike_session glitch_6 [single 0 0 20f {q_shift_start 0.6}]]
    list [verdicts $output] [within [glitches $output] 108.2 108.5]
} -result {unwritten 1}

# SINGLE NODES AT THE TEST CHARGE
test single-1 {the worst glitch per node and over nodes, each worst last} -body {
    set output [strike_session single_1 [singles {glitch 1 width0_0 150p width0_1 100p width1_0 50p width1_1 300p}]]
    list [within [figure $output q_glitch_n0_ps] 159.9 160.1] [within [figure $output q_glitch_n1_ps] 309.9 310.1] \
        [within [figure $output q_glitch_ps] 309.9 310.1] [figure $output flips_at_test]
} -result {1 1 1 0}

test single-2 {the worst glitch per node and over nodes, each worst first} -body {
    set output [strike_session single_2 [singles {glitch 1 width0_0 100p width0_1 300p width1_0 150p width1_1 50p}]]
    list [within [figure $output q_glitch_n0_ps] 309.9 310.1] [within [figure $output q_glitch_n1_ps] 159.9 160.1] \
        [within [figure $output q_glitch_ps] 309.9 310.1]
} -result {1 1 1}

test single-3 {a flip at the test charge is counted and is the worst glitch} -body {
    set output [strike_session single_3 [singles {thr0_1 5f glitch 1}]]
    list [figure $output flips_at_test] [within [figure $output q_glitch_n0_ps] 474.9 475.1] \
        [within [figure $output q_glitch_n1_ps] 109.9 110.1] [within [figure $output q_glitch_ps] 474.9 475.1]
} -result {1 1 1 1}

test single-4 {no glitch anywhere prints zeros} -body {
    set output [strike_session single_4 [singles {}]]
    list [figure $output q_glitch_n0_ps] [figure $output q_glitch_n1_ps] [figure $output q_glitch_ps] \
        [figure $output flips_at_test] [figure $output undecided]
} -result {0 0 0 0 0}

test single-5 {each node and stored value is struck once at the test charge} -body {
    set output [strike_session single_5 [singles {}]]
    regexp -all -line {^strike xfake nodes [01] stored [01] at 20 fC } $output
} -result 4

# GRID
test grid-1 {a flip band at 40 to 60 fC that the bisection misses is found on the grid} -body {
    set output [strike_session grid_1 [search {thr0_0 600f thr1_0 600f thr0_1 600f thr1_1 600f band_low 40f band_high 60f} \
        "set grid = ( 1 2 5 10 20 50 100 200 500 )\nset grid_settle = 600p"]]
    list [figure $output grid_flips] [figure $output qcrit_fc] [figure $output flipped] [figure $output undecided]
} -result {4 500 0 0}

test grid-2 {a threshold between the bisection's highest strike and 500 fC flips on the grid only} -body {
    set output [strike_session grid_2 [search {thr0_0 600f thr1_0 600f thr0_1 600f thr1_1 499.9f} \
        "set grid = ( 1 2 5 10 20 50 100 200 500 )\nset grid_settle = 600p"]]
    list [figure $output grid_flips] [figure $output qcrit_n1_stored1_fc] [figure $output flipped_n1_stored1]
} -result {1 500 0}

test grid-3 {a cell that flips nowhere gives no grid flips} -body {
    set output [strike_session grid_3 [search {thr0_0 600f thr1_0 600f thr0_1 600f thr1_1 600f} \
        "set grid = ( 1 2 5 10 20 50 100 200 500 )\nset grid_settle = 600p"]]
    list [figure $output grid_flips] [figure $output flipped] [figure $output undecided]
} -result {0 0 0}

test grid-4 {a band between two grid points is not seen} -body {
    set output [strike_session grid_4 [search {thr0_0 600f thr1_0 600f thr0_1 600f thr1_1 600f band_low 50.5f band_high 99f} \
        "set grid = ( 1 2 5 10 20 50 100 200 500 )\nset grid_settle = 600p"]]
    figure $output grid_flips
} -result 0

test grid-5 {grid runs end grid_settle after the strike, the bisection's at the deck's settle} -body {
    set output [strike_session grid_5 [search {thr0_0 100f thr1_0 100f thr0_1 100f thr1_1 100f flip_delay 350p} \
        "set grid = ( 200 500 )\nset grid_settle = 300p"]]
    list [figure $output grid_flips] [within [figure $output qcrit_fc] 100 100.123] \
        [regexp -all -line {^strike xfake .* at 200 fC and 100 ps: held,} $output]
} -result {0 1 4}

test grid-6 {each case runs the grid and then exactly 12 halvings} -body {
    set output [strike_session grid_6 [search {thr0_0 100f thr1_0 50f thr0_1 200f thr1_1 300f} \
        "set grid = ( 1 2 5 10 20 50 100 200 500 )\nset grid_settle = 600p"]]
    list [regexp -all -line {^strike xfake } $output] [regexp -all -line {^strike xfake nodes 1 stored 0 at 5 fC } $output]
} -result {84 1}

test grid-7 {without a grid no grid flips are printed} -body {
    set output [strike_session grid_7 [search {thr0_0 100f thr1_0 50f thr0_1 200f thr1_1 300f}]]
    figure $output grid_flips
} -result {0 lines for grid_flips}

test grid-8 {a grid without grid_settle fails in ngspice} -body {
    set output [strike_session grid_8 [search {} "set grid = ( 1 2 )"]]
    regexp -line {^Error} $output
} -result 1

# STRIKE WINDOW
test window-1 {the widest and the latest case first} -body {
    set output [strike_session window_1 [window {thr0_0 5f thr1_0 5f thr0_1 5f thr1_1 5f
        open0 -110p close0 -40p open1 -160p close1 -140p}]]
    list [figure $output window_n0_stored0_ps] [figure $output window_latest_n0_stored0_ps] \
        [figure $output window_n1_stored1_ps] [figure $output window_latest_n1_stored1_ps] \
        [figure $output window_ps] [figure $output window_latest_ps] [figure $output window_upsets] \
        [figure $output window_edge_upsets] [figure $output undecided]
} -result {75 -50 25 -150 75 -50 8 0 0}

test window-2 {the widest and the latest case last} -body {
    set output [strike_session window_2 [window {thr0_0 5f thr1_0 5f thr0_1 5f thr1_1 5f
        open0 -160p close0 -140p open1 -110p close1 -40p}]]
    list [figure $output window_ps] [figure $output window_latest_ps]
} -result {75 -50}

test window-3 {the widest and the latest come from different cases} -body {
    set output [strike_session window_3 [window {thr0_0 5f thr1_0 5f thr0_1 5f thr1_1 5f
        open0 -190p close0 -90p open1 -10p close1 10p}]]
    list [figure $output window_n0_stored1_ps] [figure $output window_latest_n1_stored0_ps] \
        [figure $output window_ps] [figure $output window_latest_ps]
} -result {100 0 100 0}

test window-4 {no upset gives a width of 0 and a latest time one step before the grid} -body {
    set output [strike_session window_4 [window {}]]
    list [figure $output window_n1_stored0_ps] [figure $output window_latest_n1_stored0_ps] \
        [figure $output window_ps] [figure $output window_latest_ps] [figure $output window_upsets]
} -result {0 -225 0 -225 0}

test window-5 {upsets at the first and the last strike time are edge upsets} -body {
    set output [strike_session window_5 [window {thr0_0 5f thr1_0 5f thr0_1 5f thr1_1 5f
        open0 -210p close0 -190p open1 65p close1 85p}]]
    list [figure $output window_edge_upsets] [figure $output window_latest_ps] [figure $output window_ps]
} -result {4 75 25}

test window-6 {upsets one step inside both ends are not edge upsets} -body {
    set output [strike_session window_6 [window {thr0_0 5f thr1_0 5f thr0_1 5f thr1_1 5f
        open0 -185p close0 -165p open1 40p close1 60p}]]
    list [figure $output window_edge_upsets] [figure $output window_upsets]
} -result {0 4}

test window-7 {a strike that leaves Q at mid-rail widens the window and voids nothing} -body {
    set output [strike_session window_7 [window {thr0_0 5f thr1_0 5f thr0_1 5f thr1_1 5f
        open0 -110p close0 -40p open1 1 close1 1 stall_open -30p stall_close -20p}]]
    list [figure $output window_n0_stored0_ps] [figure $output window_latest_n0_stored0_ps] \
        [figure $output window_n1_stored1_ps] [figure $output window_latest_ps] \
        [figure $output window_undecided] [figure $output undecided]
} -result {100 -25 25 -25 4 0}

test window-8 {the write is checked at the earliest strike, so GATE's edge voids nothing} -body {
    set lines [window {edge_dip 0.2}]
    append lines "alterparam strike_delay = 25p\n" [single 0 0 20f {}]
    set output [strike_session window_8 $lines]
    list [figure $output window_upsets] [figure $output undecided] [lindex [verdicts $output] end]
} -result {0 1 unwritten}

test window-9 {a cell that was not written still voids every run} -body {
    set output [strike_session window_9 [window {n0_shift_start 0.2}]]
    list [figure $output window_upsets] [figure $output window_undecided] [figure $output undecided]
} -result {0 0 48}

test window-10 {each case is struck exactly once at each strike time} -body {
    set output [strike_session window_10 [window {}]]
    list [regexp -all -line {^strike xfake } $output] [regexp -all -line {^strike xfake nodes 1 stored 1 at 20 fC and 375 ps:} $output]
} -result {48 1}

test window-11 {a window without its number of strike times fails in ngspice} -body {
    set output [strike_session window_11 [string map {"let window_points = 12" ""} [window {}]]]
    regexp -line {^Error} $output
} -result 1

# CHECKOUT PATHS
test path-1 {the scripts' folder holds capitals and a space} -body {
    list [expr {[string tolower $scripts] ne $scripts}] [string match "* *" $scripts]
} -result {1 1}

test path-2 {a quoted plain set of the scripts' folder loses its case and fails} -body {
    set deck [string map [list {setcs scripts = "SCRIPTS"} "set scripts = \"$scripts\"" CASE [single 0 0 20f {}]] \
        [case_text fake_cell.sp]]
    set path [file join $scratch path_2.sp]
    set handle [open $path w]
    puts -nonewline $handle $deck
    close $handle
    catch {exec ngspice -b $path 2>@1} output
    regexp {No such file or directory} $output
} -result 1

test path-3 {every bench deck names the project's folder only in a quoted setcs} -body {
    set wrong {}
    foreach deck [lsort [glob -directory [file join $root benches] *.sp]] {
        set handle [open $deck]
        set lines [split [read $handle] \n]
        close $handle
        foreach line $lines {
            if {[string first {$ROOT} $line] >= 0 && ![regexp {^setcs\s+\w+\s*=\s*"\$ROOT/[^"]*"\s*$} $line]} {
                lappend wrong "[file tail $deck]: $line"
            }
        }
    }
    set wrong
} -result {}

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

test input-4 {a cell without net names fails in ngspice} -body {
    set output [strike_session input_4 "unset nets\n[single 0 0 20f {}]"]
    regexp -line {^Error} $output
} -result 1

test input-5 {a cell without levels fails in ngspice} -body {
    set output [strike_session input_5 "unset inverted\n[single 0 0 20f {}]"]
    regexp -line {^Error} $output
} -result 1

# NETS OF THE HOLDING LATCH
# The made-up latch for nets.ctl holds s0 and s1 in the instance, a data net dn in the
# instance at the level of D, and D itself at the top level.
proc nets_session {name lines} {
    set deck [string map [list SCRIPTS $::scripts CASE $lines] \
        [case_text fake_nets.sp]]
    set path [file join $::scratch $name.sp]
    set handle [open $path w]
    puts -nonewline $handle $deck
    close $handle
    catch {exec ngspice -b $path 2>@1} output
    return $output
}

proc nets_search {settings {extra {}}} {
    return "[params $settings]$extra\nsource \$scripts/nets.ctl\n"
}

# One strike on entry struck of the made-up latch, pushed as push_given says.
proc net_strike {stored struck push charge settings} {
    set lines [params $settings]
    append lines "set stored = $stored\nset struck = $struck\nset push_given = $push\n" \
        "let strike_charge = $charge\nsource \$scripts/run.ctl\nunset push_given\n" \
        "echo \"verdict \$case_result\"\n"
    return $lines
}

# SEARCH LIMIT
# The grid is 10, 20, 50 and 100 fC with 6 halvings, so a flip first seen at 100 fC is
# bisected to within 50/64 fC and no halving strikes above 99.22 fC.
test nets-1 {a net that flips only at the last grid point is found below the limit} -body {
    set output [nets_session nets_1 [nets_search {thr_s1_up 90f} "set nodes = ( 0 1 )"]]
    list [within [figure $output nets_qcrit_fc] 90 90.79] [figure $output nets_flipped_cases] \
        [figure $output nets_search_limit_fc] [figure $output least_on_s1]
} -result {1 2 100 1}

test nets-2 {a net that flips just above the last grid point gives the limit and no flip} -body {
    set output [nets_session nets_2 [nets_search {thr_s1_up 100.5f} "set nodes = ( 0 1 )"]]
    list [figure $output nets_qcrit_fc] [figure $output nets_flipped_cases] \
        [figure $output nets_search_limit_fc] [figure $output qcrit_s1_stored1_d0_up_fall50_fc] \
        [regexp -all -line {^least_on_} $output] [regexp -line {^least critical charge: none$} $output]
} -result {100 0 100 100 0 1}

test nets-3 {a flip at the limit that no halving beats still names its net} -body {
    set output [nets_session nets_3 [nets_search {thr_s0_down 99.9f} "set nodes = ( 0 1 )"]]
    list [figure $output nets_qcrit_fc] [figure $output least_on_s0] [regexp -all -line {^Error} $output]
} -result {100 1 0}

# LEAST CASE
# A least at 30 fC lies between 20 and 50 fC on the grid, so it is bisected to within 0.47 fC.
test nets-4 {the least is kept when it is on the first net} -body {
    set output [nets_session nets_4 [nets_search {thr_s0_up 30f thr_d_up 60f}]]
    list [within [figure $output nets_qcrit_fc] 30 30.47] [figure $output least_on_s0] \
        [regexp -all -line {^least_on_} $output] [within [figure $output qcrit_d_stored0_d0_up_fall50_fc] 60 60.79]
} -result {1 1 1 1}

test nets-5 {the least is kept when it is on the last net} -body {
    set output [nets_session nets_5 [nets_search {thr_s0_up 60f thr_d_up 30f}]]
    list [within [figure $output nets_qcrit_fc] 30 30.47] [figure $output least_on_d] \
        [regexp -all -line {^least_on_} $output] [within [figure $output qcrit_s0_stored0_d0_up_fall50_fc] 60 60.79]
} -result {1 1 1 1}

test nets-6 {the least is kept when it comes with the second fall time} -body {
    set output [nets_session nets_6 [nets_search {thr_s1_up 60f-30f*(tau_fall-50p)/150p} \
        "set nodes = ( 0 1 )\nset falls = ( 50 200 )"]]
    list [within [figure $output qcrit_s1_stored1_d0_up_fall50_fc] 60 60.79] \
        [within [figure $output qcrit_s1_stored1_d0_up_fall200_fc] 30 30.47] \
        [within [figure $output nets_qcrit_fc] 30 30.47] [figure $output nets_cases] \
        [regexp -line {^least critical charge: s1 stored 1 d [01] up fall 200 ps$} $output]
} -result {1 1 1 24 1}

test nets-7 {the least is kept when it comes with the first fall time} -body {
    set output [nets_session nets_7 [nets_search {thr_s1_up 30f+30f*(tau_fall-50p)/150p} \
        "set nodes = ( 0 1 )\nset falls = ( 50 200 )"]]
    list [within [figure $output qcrit_s1_stored1_d0_up_fall50_fc] 30 30.47] \
        [within [figure $output qcrit_s1_stored1_d0_up_fall200_fc] 60 60.79] \
        [within [figure $output nets_qcrit_fc] 30 30.47] \
        [regexp -line {^least critical charge: s1 stored 1 d [01] up fall 50 ps$} $output]
} -result {1 1 1 1}

test nets-8 {each case runs at the stored value and level of D that it is named for} -body {
    set output [nets_session nets_8 [nets_search {thr_dn_up 1-(1-40f)*stored*(1-level)} "set nodes = ( 0 1 2 )"]]
    list [within [figure $output qcrit_dn_stored1_d0_up_fall50_fc] 40 40.47] \
        [figure $output qcrit_dn_stored0_d0_up_fall50_fc] [figure $output nets_flipped_cases] \
        [figure $output least_on_dn] [figure $output nets_cases]
} -result {1 100 1 1 18}

# CASES
test nets-9 {a net at 1 gets a down case and a net at 0 an up and a down case} -body {
    set output [nets_session nets_9 [nets_search {}]]
    list [figure $output nets_cases] [figure $output nets_flipped_cases] [figure $output nets_qcrit_fc] \
        [figure $output qcrit_d_stored0_d1_down_fall50_fc] [figure $output qcrit_d_stored0_d1_up_fall50_fc] \
        [figure $output qcrit_d_stored1_d0_up_fall50_fc] [figure $output qcrit_s1_stored0_d0_up_fall50_fc] \
        [figure $output qcrit_s1_stored1_d1_up_fall50_fc] [figure $output qcrit_dn_stored1_d1_up_fall50_fc]
} -result {24 0 100 100 {0 lines for qcrit_d_stored0_d1_up_fall50_fc} 100 {0 lines for qcrit_s1_stored0_d0_up_fall50_fc} 100 {0 lines for qcrit_dn_stored1_d1_up_fall50_fc}}

test nets-10 {each case strikes its own net, the down case of a net at 0 too} -body {
    set output [nets_session nets_10 [nets_search {} "set nodes = ( 0 1 )"]]
    list [regexp -all -line {^strike xfake nodes 0 stored 0 } $output] \
        [regexp -all -line {^strike xfake nodes 1 stored 0 } $output] \
        [regexp -all -line {^strike xfake nodes 0 stored 1 } $output] \
        [regexp -all -line {^strike xfake nodes 1 stored 1 } $output]
} -result {16 8 8 16}

# BISECTION BETWEEN GRID POINTS
test nets-11 {a threshold between two grid points ends within one halving above it} -body {
    set output [nets_session nets_11 [nets_search {thr_s1_up 37f} "set nodes = ( 0 1 )"]]
    list [within [figure $output qcrit_s1_stored1_d0_up_fall50_fc] 37 37.47] \
        [within [figure $output qcrit_s1_stored1_d1_up_fall50_fc] 37 37.47] [figure $output nets_halvings]
} -result {1 1 6}

test nets-12 {a flip at the first grid point is bisected from 0} -body {
    set output [nets_session nets_12 [nets_search {thr_s1_up 4f} "set nodes = ( 0 1 )"]]
    list [within [figure $output qcrit_s1_stored1_d0_up_fall50_fc] 4 4.16] \
        [regexp -all -line {^strike xfake nodes 1 stored 1 at 5 fC } $output]
} -result {1 2}

# DIRECTION, VERDICT AND PROBES
test nets-13 {push_given sets the direction of the strike, not the inverted table} -body {
    set output [nets_session nets_13 "[net_strike 0 0 -1 40f {thr_s0_down 30f}][net_strike 0 0 1 40f {thr_s0_down 30f}]"]
    list [verdicts $output] [figure $output wrong_sense]
} -result {{flipped held} 0}

test nets-14 {a net that flips only when pushed down flips in its down cases only} -body {
    set output [nets_session nets_14 [nets_search {thr_d_down 30f}]]
    list [figure $output qcrit_d_stored0_d0_up_fall50_fc] \
        [within [figure $output qcrit_d_stored0_d0_down_fall50_fc] 30 30.47] \
        [within [figure $output qcrit_d_stored1_d1_down_fall50_fc] 30 30.47]
} -result {100 1 1}

test nets-15 {a data net left off its level does not count when it is not checked} -body {
    set output [nets_session nets_15 [net_strike 0 0 1 20f {dn_shift_end 0.2}]]
    list [verdicts $output] [figure $output undecided]
} -result {held 0}

test nets-16 {a checked data net left off its level makes the run undecided} -body {
    set output [nets_session nets_16 "set checked = ( 0 1 2 )\n[net_strike 0 0 1 20f {dn_shift_end 0.2}]"]
    list [verdicts $output] [figure $output undecided]
} -result {undecided 1}

test nets-17 {a top-level net's first move is read from its probe} -body {
    set output [nets_session nets_17 "[net_strike 0 3 1 20f {}][net_strike 0 3 1 20f {sense_d -1}]"]
    list [verdicts $output] [figure $output wrong_sense]
} -result {{held held} 1}

# GARBLED NET LISTS
test nets-18 {net names fewer than nodes fail in ngspice} -body {
    set output [nets_session nets_18 [nets_search {} "set nets = ( s0 s1 dn )"]]
    regexp -line {^Error: bad set form} $output
} -result 1

test nets-19 {an empty grid fails in ngspice} -body {
    set output [nets_session nets_19 [nets_search {} "set grid = ( )"]]
    regexp -line {^Error: .*nets_limit} $output
} -result 1

# DIFFUSIONS
# s0 has only a p+ diffusion and s1 only an n+ one.
set diffusions "set nodes = ( 0 1 )\nset can_rise = ( 1 0 )\nset can_sink = ( 0 1 )"

test nets-20 {a net with only a p+ diffusion gets an up case at 0 and no case at 1} -body {
    set output [nets_session nets_20 [nets_search {} $diffusions]]
    list [figure $output qcrit_s0_stored0_d0_up_fall50_fc] [figure $output qcrit_s0_stored0_d0_down_fall50_fc] \
        [figure $output qcrit_s0_stored1_d0_up_fall50_fc] [figure $output qcrit_s0_stored1_d0_down_fall50_fc] \
        [regexp -all -line {^qcrit_s0_} $output] [figure $output nets_cases]
} -result {100 {0 lines for qcrit_s0_stored0_d0_down_fall50_fc} {0 lines for qcrit_s0_stored1_d0_up_fall50_fc} {0 lines for qcrit_s0_stored1_d0_down_fall50_fc} 2 6}

test nets-21 {a net with only an n+ diffusion gets a down case only, at 0 and at 1} -body {
    set output [nets_session nets_21 [nets_search {} $diffusions]]
    list [figure $output qcrit_s1_stored1_d0_down_fall50_fc] [figure $output qcrit_s1_stored1_d0_up_fall50_fc] \
        [figure $output qcrit_s1_stored0_d1_down_fall50_fc] [figure $output qcrit_s1_stored0_d1_up_fall50_fc] \
        [regexp -all -line {^qcrit_s1_\S+_down_} $output] [regexp -all -line {^qcrit_s1_} $output]
} -result {100 {0 lines for qcrit_s1_stored1_d0_up_fall50_fc} 100 {0 lines for qcrit_s1_stored0_d1_up_fall50_fc} 4 4}

test nets-22 {thresholds only in directions the diffusions forbid are never found} -body {
    set output [nets_session nets_22 [nets_search {thr_s0_down 30f thr_s1_up 30f} $diffusions]]
    list [figure $output nets_qcrit_fc] [figure $output nets_flipped_cases] [figure $output nets_cases] \
        [regexp -all -line {^least_on_} $output] [regexp -line {^least critical charge: none$} $output]
} -result {100 0 6 0 1}

test nets-23 {thresholds in the directions the diffusions allow are found} -body {
    set output [nets_session nets_23 [nets_search {thr_s0_up 40f thr_s1_down 30f} $diffusions]]
    list [within [figure $output qcrit_s0_stored0_d1_up_fall50_fc] 40 40.47] \
        [within [figure $output qcrit_s1_stored0_d0_down_fall50_fc] 30 30.47] \
        [within [figure $output nets_qcrit_fc] 30 30.47] [figure $output nets_flipped_cases] \
        [figure $output least_on_s1] [regexp -all -line {^least_on_} $output]
} -result {1 1 1 6 1 1}

test nets-24 {can_rise shorter than nodes fails in ngspice} -body {
    set output [nets_session nets_24 [nets_search {} "set nodes = ( 0 1 )\nset can_rise = ( 1 )\nset can_sink = ( 0 1 )"]]
    regexp -line {^Error: bad set form} $output
} -result 1

# The exit status tells a planted fault's run whether a case failed.
proc ::tcltest::cleanupTestsHook {} {
    variable numTests
    set ::failed_cases $numTests(Failed)
}
cleanupTests
exit [expr {$failed_cases > 0}]
