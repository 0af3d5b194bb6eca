package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases char]
set scratch [file join $root build tests char]
file mkdir $scratch
foreach file {settings cell ngspice pick models deck groups pool liberty} {
    source [file join $root char $file.tcl]
}

proc case_text {name} {
    set handle [open [file join $::cases $name]]
    set text [read $handle]
    close $handle
    return $text
}

proc fails {script pattern} {
    if {![catch {uplevel 1 $script} message]} {
        return "no error"
    }
    if {![string match $pattern $message]} {
        return "wrong error: $message"
    }
    return failed
}

# RESULT LINES
test records-1 {a result line gives its fields as numbers} -body {
    set records [ngspice::records [case_text delay.out]]
    dict get [ngspice::record $records rise.0.0] delay
} -result 4.675E-10

test records-2 {a failed measure leaves an empty field, which fails} -body {
    fails {ngspice::records [case_text missing_measure.out]} "*field delay has no number*"
} -result failed

test records-3 {a field that is not a number fails} -body {
    fails {ngspice::records "@char rise.0.0 delay=abc"} "*no number*"
} -result failed

test records-4 {a field without a value sign fails} -body {
    fails {ngspice::records "@char rise.0.0 delay"} "*unreadable field*"
} -result failed

test records-5 {a key that was never printed fails} -body {
    fails {ngspice::record [ngspice::records [case_text delay.out]] rise.0.1} "*0 result lines*"
} -result failed

test records-6 {a key printed twice fails} -body {
    set text "@char a value=1\n@char a value=2"
    fails {ngspice::record [ngspice::records $text] a} "*2 result lines*"
} -result failed

# LOGS
test log-1 {a clean log with model warnings passes} -body {
    ngspice::check_log [case_text delay.out]
} -result {}

test log-2 {a failed measure in the log fails} -body {
    fails {ngspice::check_log [case_text missing_measure.out]} "*ngspice reported*"
} -result failed

test log-3 {a run that stopped before its end fails} -body {
    fails {ngspice::check_log [case_text crashed.out]} "*stopped before the end*"
} -result failed

test log-4 {the pool fails a run that quits before its last line} -body {
    set folder [file join $::scratch crash]
    set handle [open [file join $::cases crash.sp]]
    set deck [read $handle]
    close $handle
    fails {pool::run [list [dict create folder $folder deck $deck]] 1} "*stopped before the end*"
} -result failed

test log-5 {the pool fails a deck that ngspice cannot read} -body {
    set folder [file join $::scratch garbled]
    fails {pool::run [list [dict create folder $folder deck "garbled deck\nx1 a b nothing\n.end"]] 1} "*ngspice*"
} -result failed

test log-6 {an aborted transient fails though every result line is there} -body {
    fails {ngspice::check_log [case_text aborted.out]} "*Timestep too small*"
} -result failed

test log-7 {each abort or error line alone fails} -body {
    lmap line {{doAnalyses: TRAN:  Timestep too small; time = 1e-09} {tran simulation(s) aborted}
            {op simulation(s) aborted} {Error: no such vector v(xdut.n1)} {Fatal error: detected during BSIM4v5.5.0 parameter checking for}
            {Note: Simulation executed from .control section Error: RHS "nosuch + 1" invalid} {no simulations run!}} {
        catch {ngspice::check_log "@char a value=1\n$line\n@char done\n"}
    }
} -result {1 1 1 1 1 1 1}

test log-8 {a failed measure passes only where it is named as expected} -body {
    set text [case_text missing_measure.out]
    list [catch {ngspice::log_problems $text delay} problems] $problems \
        [llength [ngspice::log_problems $text other]]
} -result {0 {{Error: &delay: no such variable.}} 3}

test log-9 {the pool fails a deck whose transient aborts} -body {
    set folder [file join $::scratch abort]
    set handle [open [file join $::cases abort.sp]]
    set deck [read $handle]
    close $handle
    fails {pool::run [list [dict create folder $folder deck $deck]] 1} "*Timestep too small*"
} -result failed

test tran-1 {a run ends half a maximum step past the last time it is read at} -body {
    groups::tran 28.0
} -result {tran 5e-12 2.801e-08 0 2e-11}

# RAW FILES
test raw-1 {an operating point gives every variable} -body {
    set values [dict get [lindex [ngspice::raw [file join $::cases op_point_raw.txt]] 0] values]
    list [dict get $values i(vvpwr_s0)] [dict get $values v(xdut_s1.n0)]
} -result {-1.000000000000000e-11 2.000000000000000e-04}

test raw-2 {an empty raw file fails} -body {
    fails {ngspice::raw [file join $::cases empty_raw.txt]} "*empty raw file*"
} -result failed

test raw-3 {a raw file cut short fails} -body {
    fails {ngspice::raw [file join $::cases truncated_raw.txt]} "*values*"
} -result failed

test raw-4 {a garbled value fails} -body {
    fails {ngspice::raw [file join $::cases garbled_raw.txt]} "*bad value line*"
} -result failed

test raw-5 {a missing raw file fails} -body {
    fails {ngspice::raw [file join $::cases absent_raw.txt]} "*no raw file*"
} -result failed

# NODE FILES
test nodes-1 {every node voltage of wrnodev is read} -body {
    dict get [ngspice::nodes [file join $::cases state.nodes]] xdut.n0
} -result 1.79999

test nodes-2 {a garbled node line fails} -body {
    fails {ngspice::nodes [file join $::cases garbled.nodes]} "*unreadable line*"
} -result failed

test nodes-3 {an empty node file fails} -body {
    fails {ngspice::nodes [file join $::cases empty_raw.txt]} "*no node voltages*"
} -result failed

# WORST AND LEAST
test worst-1 {worst of unequal values, larger first} -body {
    pick::worst {0.31 0.29}
} -result 0.31

test worst-2 {worst of unequal values, larger last} -body {
    pick::worst {0.29 0.31}
} -result 0.31

test least-1 {least of unequal values, smaller first} -body {
    pick::least {-0.2 0.1}
} -result -0.2

test least-2 {least of unequal values, smaller last} -body {
    pick::least {0.1 -0.2}
} -result -0.2

test worst-3 {no values fail rather than give zero} -body {
    fails {pick::worst {}} "*no values*"
} -result failed

test worst-4 {a value that is not a number fails} -body {
    fails {pick::least {0.1 {}}} "*not a number*"
} -result failed

# LEAKAGE
# VPWR sources 10 pA and VGND sinks it. Currents alone cancel to zero and their
# magnitudes double the figure; V times I gives 18 pW.
test leakage-1 {leakage with VGND as a source is V times I, neither zero nor doubled} -body {
    set power [pick::leakage {VPWR 1.8 -1e-11 VGND 0.0 1e-11 D 0.0 0.0}]
    list [expr {abs($power - 1.8e-11) < 1e-16}] [expr {$power != 0}] [expr {abs($power - 3.6e-11) > 1e-12}]
} -result {1 1 1}

test leakage-2 {the figure of the operating point file, read as the characteriser does} -body {
    set values [dict get [lindex [ngspice::raw [file join $::cases op_point_raw.txt]] 0] values]
    set power [pick::leakage [list VPWR 1.8 [groups::raw_value $values i(vVPWR_s0)] \
        VGND 0.0 [groups::raw_value $values i(vVGND_s0)] D 0.0 [groups::raw_value $values i(vD_s0)]]]
    format %.3g $power
} -result 1.8e-11

test leakage-3 {a source with no current fails} -body {
    fails {pick::leakage {VPWR 1.8 {}}} "*not a number*"
} -result failed

# READBACK
set vdd 1.8
test readback-1 {nodes inside the tolerance pass} -body {
    pick::readback {n0 1.621 n1 0.179} {n0 1 n1 0} $vdd 0.1
} -result 1

test readback-2 {a node just past the tolerance fails} -body {
    fails {pick::readback {n0 1.619 n1 0.0} {n0 1 n1 0} $vdd 0.1} "*storage node n0 reads*"
} -result failed

test readback-3 {a node that was not read back fails} -body {
    fails {pick::readback {n0 1.8} {n0 1 n1 0} $vdd 0.1} "*not read back*"
} -result failed

# CONSTRAINT PROBES
set limits [dict create vdd 1.8 rail_tolerance 0.1 pushout 0.1]
test judge-1 {a setup probe just inside the delay limit passes} -body {
    pick::judge setup {value 0.2 final 1.8 expect 1.8 delay 0.5499} 0.55 $limits
} -result 1

test judge-2 {a setup probe just past the delay limit fails} -body {
    pick::judge setup {value 0.2 final 1.8 expect 1.8 delay 0.5501} 0.55 $limits
} -result 0

test judge-3 {a probe ending just past the rail tolerance fails} -body {
    pick::judge setup {value 0.2 final 1.619 expect 1.8 delay 0.5} 0.55 $limits
} -result 0

test judge-4 {a hold probe with a glitch just past the tolerance fails} -body {
    list [pick::judge hold {value -0.2 final 0.0 expect 0 glitch 0.1799} 0 $limits] \
        [pick::judge hold {value -0.2 final 0.0 expect 0 glitch 0.1801} 0 $limits]
} -result {1 0}

# A search of a boundary at 0.3 over the bracket 0 to 1 with four halvings.
proc probes {boundary {flip {}}} {
    set low 0.0
    set high 1.0
    set probes {}
    for {set n 0} {$n < 4} {incr n} {
        set value [expr {($low + $high) / 2}]
        set pass [expr {$value >= $boundary}]
        set delay [expr {$pass ? 0.5 : 0.6}]
        if {$n == $flip} {
            set pass [expr {!$pass}]
        }
        lappend probes [dict create step 1 value $value final 1.8 expect 1.8 delay $delay pass $pass]
        if {$value >= $boundary} {
            set high $value
        } else {
            set low $value
        }
    }
    return $probes
}

test boundary-1 {the least passing probe is the boundary} -body {
    pick::boundary setup [probes 0.3] 0.55 $limits [expr {1.0 / 16}] 4
} -result 0.3125

test boundary-2 {a probe whose printed verdict disagrees fails} -body {
    fails {pick::boundary setup [probes 0.3 2] 0.55 $limits [expr {1.0 / 16}] 4} "*judged*"
} -result failed

test boundary-3 {a search where every probe passed is undecided} -body {
    fails {pick::boundary setup [probes -1] 0.55 $limits [expr {1.0 / 16}] 4} "*undecided*"
} -result failed

test boundary-4 {a failure above a pass is undecided} -body {
    set probes [probes 0.3]
    lappend probes [dict create step 0 value 0.9 final 0.0 expect 1.8 pass 0]
    fails {pick::boundary setup $probes 0.55 $limits [expr {1.0 / 16}] 4} "*undecided*"
} -result failed

test boundary-5 {a search with fewer halvings than set fails} -body {
    fails {pick::boundary setup [probes 0.3] 0.55 $limits [expr {1.0 / 32}] 5} "*halvings*"
} -result failed

test boundary-6 {a bracket wider than the resolution fails} -body {
    fails {pick::boundary setup [probes 0.3] 0.55 $limits [expr {0.5 / 16}] 4} "*not closed*"
} -result failed

test boundary-7 {without a count of halvings the resolution alone decides} -body {
    list [pick::boundary setup [probes 0.3] 0.55 $limits [expr {1.0 / 16}]] \
        [fails {pick::boundary setup [lrange [probes 0.3] 0 end-1] 0.55 $limits [expr {1.0 / 16}]} "*not closed*"]
} -result {0.3125 failed}

# SEARCH FROM A PREDICTION
# The search's own control lines run in ngspice with a probe that passes at
# and above a boundary, in place of a transient. Each case gives the least
# passing value, the probes made and the gap of the last pass over the
# boundary, or the reader's error.
proc stub_probe {key boundary step} {
    list "set value_text = \"\$&value\"" "set pass = 0" "if value ge $boundary" "  set pass = 1" \
        "  echo \"@char $key step=$step value=\$value_text final=1.8 expect=1.8 delay=0.5 pass=1\"" \
        "else" "  echo \"@char $key step=$step value=\$value_text final=0 expect=1.8 pass=0\"" "end"
}

proc stub_search {name centre boundary {half 0.075}} {
    set lines [concat [list "stub search" "r1 a 0 1" "v1 a 0 1"] \
        [groups::control [concat [list op "let centre = $centre"] \
            [groups::search s [list stub_probe s $boundary] -2.0 4.0 $half]]]]
    set log [lindex [pool::run [list [dict create folder [file join $::scratch search $name] deck [join $lines \n]]] 1] 0]
    set probes [lmap record [ngspice::select [ngspice::records $log] s] {lindex $record 1}]
    if {[catch {pick::boundary setup $probes 0.55 $::limits $::resolution} result]} {
        return $result
    }
    list $result [llength $probes] [expr {$result - $boundary <= $::resolution}]
}

test prediction-1 {each point of a 3 x 3 table follows the line or plane of the points before it} -body {
    lmap index {1 2 3 4 5 6 7 8} {
        lassign [groups::prediction rise $index] expression half
        list [regsub -all {\s+} $expression " "] [expr {$half == $line_half_width ? "line" : "plane"}]
    }
} -result [list {result_rise_0 line} {{result_rise_1 + (result_rise_1 - result_rise_0) * 9.64286} line} \
    {result_rise_0 line} {{result_rise_3 + result_rise_1 - result_rise_0} plane} \
    {{result_rise_4 + result_rise_2 - result_rise_1} plane} \
    {{result_rise_3 + (result_rise_3 - result_rise_0) * 9.64286} line} \
    {{result_rise_6 + result_rise_4 - result_rise_3} plane} {{result_rise_7 + result_rise_5 - result_rise_4} plane}]

test search-1 {a boundary inside the bracket takes two probes and ten halvings} -body {
    stub_search inside 0.5 0.52345
} -result {0.523584 12 1}

test search-2 {a boundary far below the prediction is found by doubling down, then thirteen halvings} -body {
    stub_search below 0.5 -0.71234
} -result {-0.712305 19 1}

test search-3 {a boundary far above the prediction is found by doubling up, then thirteen halvings} -body {
    stub_search above 0.5 1.9
} -result {1.9001 19 1}

test search-4 {a prediction past a limit is held at it, and the bracket too} -body {
    stub_search held 7.0 3.95
} -result {3.95005 11 1}

test search-5 {a boundary below the lower limit stops at the limit, undecided} -body {
    stub_search under 0.5 -2.5
} -result {undecided: no failing probe}

test search-6 {a boundary above the upper limit stops at the limit, undecided} -body {
    stub_search over 0.5 4.5
} -result {undecided: no passing probe}

test search-7 {a half width that is not a power-of-two share of 0.6 ns still ends within the resolution} -body {
    stub_search odd 0.5 0.52345 0.05
} -result {0.523535 12 1}

# A hold search of a boundary at -0.3 ns, as a deck prints it: the first
# point over the wide bracket in twelve halvings, the next from a bracket
# around the first's result.
proc hold_log {} {
    set lines [list "@char hold.rise.0.bracket low=-2 high=2"]
    set low -2.0
    set high 2.0
    for {set n 0} {$n < 12} {incr n} {
        set value [expr {($low + $high) / 2}]
        set pass [expr {$value >= -0.3}]
        lappend lines [format "@char hold.rise.0 step=1 value=%.6g final=0 expect=0 glitch=%s pass=%d" \
            $value [expr {$pass ? 0.01 : 0.5}] $pass]
        if {$pass} {set high $value} else {set low $value}
    }
    set first $high
    set low [expr {$first - 0.075}]
    set high [expr {$first + 0.075}]
    foreach value [list $low $high] {
        lappend lines [format "@char hold.rise.1 step=0 value=%.6g final=0 expect=0 glitch=%s pass=%d" \
            $value [expr {$value >= -0.31 ? 0.01 : 0.5}] [expr {$value >= -0.31}]]
    }
    lappend lines [format "@char hold.rise.1.bracket low=%.6g high=%.6g" $low $high]
    while {$high - $low > 1.001 * $::resolution} {
        set value [expr {($low + $high) / 2}]
        set pass [expr {$value >= -0.31}]
        lappend lines [format "@char hold.rise.1 step=1 value=%.6g final=0 expect=0 glitch=%s pass=%d" \
            $value [expr {$pass ? 0.01 : 0.5}] $pass]
        if {$pass} {set high $value} else {set low $value}
    }
    join $lines \n
}

test read-1 {the first point is held to the wide bracket over 4096, a later one to the resolution} -body {
    set corner [dict merge [dict get $corners tt] {name tt}]
    set plan {hold.rise.0 rise {0.01 0.01} 1 hold.rise.1 rise {0.01 0.15} 0}
    set results [groups::read_constraint hold $corner $plan [hold_log] $scratch]
    list [dict get $results rise {0.01 0.01}] [dict get $results rise {0.01 0.15}]
} -result {-0.299805 -0.309912}

test read-2 {a later point that stops one halving short of the resolution fails} -body {
    set corner [dict merge [dict get $corners tt] {name tt}]
    set plan {hold.rise.0 rise {0.01 0.01} 1 hold.rise.1 rise {0.01 0.15} 0}
    set log [join [lrange [split [hold_log] \n] 0 end-1] \n]
    fails {groups::read_constraint hold $corner $plan $log $scratch} "hold.rise.1 at 0.01 0.15: bracket not closed*"
} -result failed

# MAXIMUM LOAD
set loads {1.0 2.0 4.0}
test load-1 {transitions under the limit allow the largest load} -body {
    liberty::load_limit {{0.1 0.5 1.4} {0.1 0.2 1.5}} $loads 1.5
} -result 4.0

test load-2 {a transition just past the limit at the last load cuts it just short} -body {
    expr {[liberty::load_limit {{0.1 0.5 1.5001}} $loads 1.5] < 4.0}
} -result 1

test load-3 {the least of two crossings, the earlier row first} -body {
    liberty::load_limit {{0.5 2.5 3.0} {0.5 1.0 2.0}} $loads 1.5
} -result 1.5

test load-4 {the least of two crossings, the earlier row last} -body {
    liberty::load_limit {{0.5 1.0 2.0} {0.5 2.5 3.0}} $loads 1.5
} -result 1.5

test load-5 {a row that passes the limit at the least load fails} -body {
    fails {liberty::load_limit {{1.6 2.0 3.0}} $loads 1.5} "*already passes*"
} -result failed

test load-6 {a row with a point missing fails} -body {
    fails {liberty::load_limit {{0.5 1.0}} $loads 1.5} "*2 points for 3 loads*"
} -result failed

# CELL DESCRIPTIONS
test cell-1 {a leakage state whose when disagrees with its vectors fails} -body {
    set path [file join $::scratch wrong_state.tcl]
    set handle [open $path w]
    puts $handle {pin D input
pin GATE input -clock
pin Q output -function IQ
supply VPWR power
supply VGND ground
storage n0 IQ
leakage D&!GATE&Q -state {IQ 1} -write {{D 0 GATE 1} {GATE 0}}}
    close $handle
    fails {cell::load wrong $path} "*does not match*"
} -result failed

test cell-2 {an unknown option fails} -body {
    set path [file join $::scratch unknown_option.tcl]
    set handle [open $path w]
    puts $handle {constraint D GATE -edge fall -rise {} -wrong 1}
    close $handle
    fails {cell::load unknown $path} "*unknown option -wrong*"
} -result failed

test cell-3 {a shared description is read from the cell's folder} -body {
    file mkdir [file join $::scratch shared common]
    set handle [open [file join $::scratch shared common latch.tcl] w]
    puts $handle {pin D input
pin GATE input -clock
pin Q output -function IQ
supply VPWR power
supply VGND ground
latch IQ IQ_N -data_in D -enable GATE}
    close $handle
    file mkdir [file join $::scratch shared cell]
    set path [file join $::scratch shared cell char.tcl]
    set handle [open $path w]
    puts $handle {use ../common/latch.tcl
storage n0 IQ
storage n1 !IQ}
    close $handle
    cell::load shared $path
    list [cell::inputs shared] [cell::get shared storage]
} -result {{D GATE} {{n0 IQ} {n1 !IQ}}}

test cell-4 {a shared description that is missing fails} -body {
    set path [file join $::scratch missing_use.tcl]
    set handle [open $path w]
    puts $handle {use common/nothing.tcl
storage n0 IQ}
    close $handle
    fails {cell::load missing $path} "*nothing.tcl*"
} -result failed

# PULSE LEVELS
# Made-up figures for a cell, of which only the pulse widths matter here.
proc pulse_results {cell widths} {
    set inputs [dict create]
    foreach pin [cell::inputs $cell] {
        dict set inputs capacitance $pin {rise 0.002 fall 0.003}
    }
    set pulses [dict create]
    dict for {pin width} $widths {
        foreach slew $::constraint_slews {
            dict set pulses $pin 0 [list $slew] $width
        }
    }
    dict create area 10 leakage {D&GATE 1.0} inputs $inputs constraints {} pulses $pulses arcs {}
}

# The pin and table of every min_pulse_width in a written cell.
proc width_tables {text} {
    set found {}
    foreach line [split $text \n] {
        regexp {^        pin \("(\w+)"\)} $line -> pin
        if {[regexp {^ +(\w+) \("width_3"\)} $line -> table]} {
            lappend found $pin $table
        }
    }
    return $found
}

proc pulse_deck {cell pin} {
    set corner [dict get $::corners tt]
    dict set corner name tt
    foreach description [cell::get $cell pulses] {
        if {[dict get $description pin] eq $pin} break
    }
    set job [groups::constraint $cell $corner pulse $description [file join $::cases $cell.spice] $::scratch]
    dict get $job deck
}

# The level the output must reach, in volts, in every probe of a deck.
proc expected {deck} {
    lsort -unique [regexp -all -inline -line {expect=\S+} $deck]
}

# Every probe's moving pin has its last corner where the run stops reading,
# half a maximum step before the run ends.
test probe-end-1 {each probe's moving pin ends on a corner half a maximum step before its run ends} -body {
    cell::load two_latch [file join $::cases two_latch.tcl]
    set lines [split [pulse_deck two_latch G1] \n]
    set gaps {}
    foreach alter [lsearch -all -inline -glob $lines {alter @vG1*}] tran [lsearch -all -inline -glob $lines {tran *}] {
        set corner [lindex [regexp -inline {(\S+) \S+ \]$} $alter] 1]
        lappend gaps [format %.3g [expr {([lindex $tran 2] - $corner) * 1e12}]]
    }
    list [expr {[llength $gaps] > 1}] [lsort -unique $gaps]
} -result {1 10}

test pulse-1 {a high pulse is written as rise_constraint and a low one as fall_constraint} -body {
    cell::load two_pulse [file join $::cases two_pulse.tcl]
    width_tables [liberty::cell two_pulse [pulse_results two_pulse {GATE 0.25 RESET_B 0.35}]]
} -result {GATE rise_constraint RESET_B fall_constraint}

test pulse-2 {pulse widths of a pin with no pulse description fail} -body {
    cell::load two_pulse [file join $::cases two_pulse.tcl]
    fails {liberty::cell two_pulse [pulse_results two_pulse {D 0.25 GATE 0.25}]} \
        "two_pulse: pin D has pulse widths but no pulse description"
} -result failed

test pulse-3 {a pin with two pulse descriptions fails} -body {
    cell::load pulse_twice [file join $::cases pulse_twice.tcl]
    fails {liberty::cell pulse_twice [pulse_results pulse_twice {GATE 0.25}]} \
        "pulse_twice: pin GATE has 2 pulse descriptions"
} -result failed

test pulse-4 {each pulse finds the latch that its pin opens} -body {
    cell::load two_latch [file join $::cases two_latch.tcl]
    lmap description [cell::get two_latch pulses] {groups::pulse_latch two_latch $description}
} -result {{D 0} {E 1}}

# The pulse on G2 leaves D low and E low, and R is the inverse of JQ, so R
# must end high. The first latch would have given D and a low R.
test pulse-5 {the probes of each pulse expect the level of its own latch} -body {
    cell::load two_latch [file join $::cases two_latch.tcl]
    list [expected [pulse_deck two_latch G1]] [expected [pulse_deck two_latch G2]]
} -result {expect=1.8 expect=1.8}

test pulse-6 {a pulse on a pin that opens no latch fails} -body {
    cell::load two_pulse [file join $::cases two_pulse.tcl]
    fails {groups::pulse_latch two_pulse [lindex [cell::get two_pulse pulses] 1]} \
        "two_pulse: pulse RESET_B: no latch is enabled by RESET_B"
} -result failed

test pulse-7 {a pulse level that does not open the latch fails} -body {
    cell::load two_latch [file join $::cases two_latch.tcl]
    set description [dict replace [lindex [cell::get two_latch pulses] 1] -level high]
    fails {groups::pulse_latch two_latch $description} \
        "two_latch: pulse G2: -level high, but G2 opens latch JQ when low"
} -result failed

test pulse-8 {a sequence that leaves the pin at the pulse level fails} -body {
    cell::load two_latch [file join $::cases two_latch.tcl]
    set description [dict replace [lindex [cell::get two_latch pulses] 0] \
        -sequences {{{D 0 E 0 G1 0 G2 1} {G1 1} {D 1}}}]
    set corner [dict replace [dict get $corners tt] name tt]
    fails {groups::constraint two_latch $corner pulse $description [file join $::cases two_latch.spice] $::scratch} \
        "two_latch: pulse G1: a high pulse starts from G1 low, and *leaves it high"
} -result failed

cleanupTests
