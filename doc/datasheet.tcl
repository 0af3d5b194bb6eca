package require Tcl 8.6
package require json

set datasheet_root [file normalize [file join [file dirname [info script]] ..]]
source [file join $datasheet_root char pick.tcl]
source [file join $datasheet_root char liberty_read.tcl]

namespace eval datasheet {
    variable root $::datasheet_root

    # BENCH FIGURES
    # STATE, NODE and VALUE are filled in per hold state and per struck case.
    variable names {
        state             STATE_pw
        kit_state         kit_STATE_pw
        worst             worst_pw
        kit_worst         kit_worst_pw
        ratio             ratio_to_kit
        case_charge       qcrit_NODE_storedVALUE_fc
        case_flipped      flipped_NODE_storedVALUE
        least_charge      qcrit_fc
        least_flipped     flipped
        reference_charge  ref_qcrit_fc
        test_charge       test_charge_fc
        test_flips        flips_at_test
        pair_flips        two_node_flips
        node_glitch       q_glitch_NODE_ps
        glitch            q_glitch_ps
        grid_flips        grid_flips
        window_case       window_NET_storedVALUE_ps
        window_case_latest window_latest_NET_storedVALUE_ps
        window            window_ps
        window_latest     window_latest_ps
        window_upsets     window_upsets
        window_undecided  window_undecided
        window_edge       window_edge_upsets
        window_from       window_from_ps
        window_step       window_step_ps
        window_points     window_points
        separation        pair_separation_um
    }

    # Figures that void a run unless they are 0.
    variable guards {
        leakage {readback_errors kit_readback_errors}
        strike {undecided wrong_sense}
    }

    # Measures that a bench's search expects to fail, as in its [[bench]] row.
    variable may_fail {}

    # SEARCH
    variable search_limit 500.0             ;# fC
    variable search_steps 12
    variable test_factor 10                 ;# test charge over the reference's
    variable grid {1 2 5 10 20 50 100 200 500}  ;# fC, struck before each bisection
    variable agreement 1e-4                 ;# printed worst or least against the one picked here

    # RUNS
    variable signoff_config signoff/purlin.toml
    variable signoff_name purlin
    variable signoff_corners {tt ss}
    variable hot_corner {name ff process ff temp 125 vdd 1.8}
    variable leakage_vdd 1.8
    variable kit_prefix sky130_fd_sc_hd__
    variable liberty_corner tt              ;# the kit's Liberty must have this corner

    # CELLS
    # The kit cell beside each storage cell, its benches, its hold states with
    # the kit's Liberty state for each, and its storage nodes.
    variable cells {
        dice_lat_1 {
            summary {dice_lat_1 is a DICE latch, transparent while GATE is high
                and holding while GATE is low. Its bit is stored on four nodes
                (n0 to n3), and a charge collected on any one of them is
                restored by the other three.}
            hold {GATE low}
            kit sky130_fd_sc_hd__dlxtp_1
            leakage leak_dice_lat_1
            strike strike_dice_lat_1
            window strike_window_dice_lat_1
            window_nets {n0 n1 n2 n3 db}
            output_node n1
            columns {D Q}
            states {
                d0_q0 {0 0 !D&!GATE&!Q}
                d0_q1 {0 1 !D&!GATE&Q}
                d1_q0 {1 0 D&!GATE&!Q}
                d1_q1 {1 1 D&!GATE&Q}
            }
            nodes {n0 n1 n2 n3}
            reference ref_lat_1
        }
    }

    variable references {
        ref_lat_1 {
            strike strike_ref_lat_1
            nodes {n0 n1}
        }
    }
}

# HELPERS
proc datasheet::fail {message} {
    return -code error -errorcode DATASHEET [regsub -all {\s*\n\s*} $message { }]
}

proc datasheet::shown {path} {
    variable root
    set path [file normalize $path]
    if {[string first $root/ $path] == 0} {
        return [string range $path [string length $root/] end]
    }
    return $path
}

proc datasheet::read_file {path what} {
    if {![file isfile $path]} {
        fail "missing $what: [shown $path]"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc datasheet::name {key args} {
    variable names
    string map $args [dict get $names $key]
}

proc datasheet::is_number {text} {
    regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text
}

proc datasheet::agrees {printed picked tolerance} {
    expr {abs($printed - $picked) <= $tolerance * max(abs($printed), abs($picked))}
}

# Three significant figures, never in exponent form.
proc datasheet::figure {value} {
    if {$value == 0} {
        return 0
    }
    set exponent [lindex [split [format %.2e $value] e] 1]
    scan $exponent %d exponent
    if {$exponent >= 2} {
        return [format %.0f [format %.2e $value]]
    }
    format %.[expr {2 - $exponent}]f $value
}

proc datasheet::count {value what} {
    if {$value < 0 || $value != round($value)} {
        fail "$what is $value, not a count"
    }
    format %d [expr {round($value)}]
}

# NGSPICE LOGS
# Every named figure must be printed exactly once as "name = number". Any
# ngspice error voids the run, except a failed measure that the bench's
# search expects.
proc datasheet::log_errors {text path bench} {
    variable may_fail
    set expected {}
    if {[dict exists $may_fail $bench]} {
        set expected [dict get $may_fail $bench]
    }
    foreach line [split $text \n] {
        if {[regexp {Error: measure\s+(\S+)} $line -> measure] || [regexp {^\s*meas\s+\S+\s+(\S+)\s.*failed!} $line -> measure]} {
            if {$measure in $expected} continue
            fail "ngspice failed a measure in [shown $path]: [string trim $line]"
        }
        if {[regexp -nocase {^\s*error\M|\mError:|\mfatal\M|timestep too small|simulations? aborted|\maborted\M} $line]} {
            fail "ngspice ended with an error in [shown $path]: [string trim $line]"
        }
    }
}

proc datasheet::figures {text where wanted} {
    set lines [split $text \n]
    set values [dict create]
    foreach figure $wanted {
        set found [lsearch -all -inline -regexp $lines "^\\s*[string map {. \\.} $figure](\\s|=|$)"]
        if {![llength $found]} {
            fail "no $figure in $where"
        }
        if {[llength $found] > 1} {
            fail "$figure is printed [llength $found] times in $where"
        }
        set line [lindex $found 0]
        if {![regexp {^\s*\S+?\s*=\s*(\S+)\s*$} $line -> value]} {
            fail "garbled line in $where: [string trim $line]"
        }
        if {![is_number $value]} {
            fail "$figure is '$value', not a number, in $where"
        }
        dict set values $figure [expr {double($value)}]
    }
    return $values
}

# Process, supply and temperature from the title that signoff gives the run.
proc datasheet::log_corner {text path} {
    if {![regexp -line {^Circuit: \* run at (\w+), ([-+0-9.eE]+) v, ([-+0-9.eE]+) c\s*$} $text -> process vdd temp]
            || ![is_number $vdd] || ![is_number $temp]} {
        fail "[shown $path] does not say the corner it ran at"
    }
    dict create process $process vdd [expr {double($vdd)}] temp [expr {double($temp)}]
}

proc datasheet::run_log {runs bench corner kind wanted} {
    set path [file join $runs $bench $corner run.log]
    set text [read_file $path "run log of $bench at $corner"]
    log_errors $text $path $bench
    set values [figures $text [shown $path] [concat $wanted [guard_names $kind]]]
    guard $values $kind [shown $path]
    dict create path $path corner [log_corner $text $path] text $text values $values
}

proc datasheet::guard_names {kind} {
    variable guards
    dict get $guards $kind
}

proc datasheet::guard {values kind where} {
    foreach name [guard_names $kind] {
        if {[dict get $values $name] != 0} {
            fail "$name is [format %g [dict get $values $name]] in $where, not 0, which voids the run"
        }
    }
}

# SIGNOFF REPORT
proc datasheet::report {path cell} {
    variable signoff_name
    set text [read_file $path "signoff report"]
    if {[catch {json::json2dict $text} report]} {
        fail "[shown $path] is not JSON: $report"
    }
    foreach key {version name verdict figures inputs} {
        if {![dict exists $report $key]} {
            fail "no $key in [shown $path]"
        }
    }
    if {[dict get $report name] ne $signoff_name} {
        fail "[shown $path] is of the run [dict get $report name], not $signoff_name"
    }
    if {[dict get $report verdict] ni {PASS OPEN}} {
        fail "signoff's run in [shown $path] ended [dict get $report verdict], not PASS or OPEN"
    }
    set area_name $cell.area_um2
    if {![dict exists $report figures $area_name]} {
        fail "no $area_name in [shown $path]"
    }
    set area [dict get $report figures $area_name]
    if {![is_number $area] || $area <= 0} {
        fail "$area_name is '$area' in [shown $path], not an area"
    }
    dict set report area [expr {double($area)}]
    return $report
}

# HOLD LEAKAGE
proc datasheet::leakage_names {facts} {
    set wanted {}
    foreach state [dict keys [dict get $facts states]] {
        lappend wanted [name state STATE $state] [name kit_state STATE $state]
    }
    lappend wanted [name worst] [name kit_worst] [name ratio]
}

# Per state figures of ours and the kit's, each worst picked here and
# checked against the one the bench printed.
proc datasheet::leakage {values path facts} {
    variable agreement
    set result [dict create]
    foreach side {ours kit} worst_key {worst kit_worst} {
        set picked {}
        foreach state [dict keys [dict get $facts states]] {
            set key [name [expr {$side eq "ours" ? "state" : "kit_state"}] STATE $state]
            set value [dict get $values $key]
            if {$value <= 0} {
                fail "$key is $value in [shown $path], not a leakage"
            }
            dict set result $side $state $value
            lappend picked $value
        }
        set worst [pick::worst $picked "hold states in [shown $path]"]
        set printed [dict get $values [name $worst_key]]
        if {![agrees $printed $worst $agreement]} {
            fail "[name $worst_key] is $printed in [shown $path] but the worst state is $worst"
        }
        dict set result ${side}_worst $worst
    }
    set ratio [expr {[dict get $result ours_worst] / [dict get $result kit_worst]}]
    set printed [dict get $values [name ratio]]
    if {![agrees $printed $ratio $agreement]} {
        fail "[name ratio] is $printed in [shown $path] but the worst states give $ratio"
    }
    dict set result ratio $ratio
    return $result
}

proc datasheet::hot_file {path wanted} {
    set text [read_file $path "hot-corner leakage"]
    set lines [split [string trimright $text] \n]
    if {![regexp {^\s*[*#]} [lindex $lines 0]]} {
        fail "[shown $path] does not begin with a comment line"
    }
    foreach line [lrange $lines 1 end] {
        if {[string trim $line] eq ""} continue
        if {![regexp {^\s*[A-Za-z_][A-Za-z0-9_]*\s*=\s*\S+\s*$} $line]} {
            fail "garbled line in [shown $path]: [string trim $line]"
        }
    }
    set values [figures [join [lrange $lines 1 end] \n] [shown $path] [concat $wanted [guard_names leakage]]]
    guard $values leakage [shown $path]
    return $values
}

# KIT LIBERTY
# Kit Liberty files are named PROCESS_TEMPC_VOLTAGE, as tt_025C_1v80 or
# ss_n40C_1v60; only a file of the corner's process, temperature and supply
# is quoted.
proc datasheet::kit_liberty {folder corner} {
    variable kit_prefix
    if {![file isdirectory $folder]} {
        fail "missing kit Liberty folder: $folder"
    }
    foreach path [lsort [glob -nocomplain -directory $folder $kit_prefix*.lib]] {
        if {![regexp "^[string map {. \\.} $kit_prefix](\[a-z\]+)_(n?)(\[0-9\]+)C_(\[0-9\]+)v(\[0-9\]+)\\.lib\$" [file tail $path] -> process minus temp whole fraction]} continue
        scan $temp %d temp
        if {$minus ne ""} {
            set temp [expr {-$temp}]
        }
        set vdd [expr {double("$whole.$fraction")}]
        if {$process eq [dict get $corner process] && $temp == [dict get $corner temp]
                && abs($vdd - [dict get $corner vdd]) < 1e-6} {
            return $path
        }
    }
    return ""
}

proc datasheet::power_unit {text path} {
    if {![regexp {leakage_power_unit\s*:\s*"?(1|10|100)(pW|nW|uW|mW|W)"?\s*;} $text -> scale unit]} {
        fail "no leakage_power_unit in [shown $path]"
    }
    expr {$scale * [dict get {pW 1.0 nW 1e3 uW 1e6 mW 1e9 W 1e12} $unit]}
}

# The group of one cell, found by its braces, so that only it is parsed.
proc datasheet::cell_text {text cell path} {
    if {![regexp -indices "\\mcell\\s*\\(\\s*\"?$cell\"?\\s*\\)\\s*\\x7b" $text found]} {
        fail "no cell $cell in [shown $path]"
    }
    set start [lindex $found 0]
    set position [expr {[lindex $found 1] + 1}]
    set depth 0
    while {[regexp -indices -start $position {[{}]|"[^"]*"|/\*(?:[^*]|\*+[^*/])*\*+/} $text span]} {
        set token [string index $text [lindex $span 0]]
        set position [expr {[lindex $span 1] + 1}]
        if {$token eq "\{"} {
            incr depth
        } elseif {$token eq "\}"} {
            if {$depth == 0} {
                return [string range $text $start [lindex $span 1]]
            }
            incr depth -1
        }
    }
    fail "cell $cell is not closed in [shown $path]"
}

# A when written in another order of its terms is the same state.
proc datasheet::state_key {when} {
    join [lsort [split [string map {" " ""} $when] &]] &
}

proc datasheet::liberty_cell {path facts corner} {
    set text [read_file $path "kit Liberty"]
    foreach {key want} [list nom_temperature [dict get $corner temp] nom_voltage [dict get $corner vdd]] {
        if {![regexp "\\m$key\\s*:\\s*(\[-+0-9.eE\]+)\\s*;" $text -> value] || ![is_number $value]
                || abs($value - $want) > 1e-6} {
            fail "[shown $path] is not at $key $want"
        }
    }
    set scale [power_unit $text $path]
    set kit [dict get $facts kit]
    set group_text [cell_text $text $kit $path]
    set groups {}
    if {[catch {
        set group [liberty_read::parse $group_text]
        set area [liberty_read::attribute $group area]
        foreach leakage [liberty_read::children $group leakage_power] {
            lappend groups [state_key [liberty_read::attribute $leakage when ""]] \
                [liberty_read::attribute $leakage value]
        }
    } message]} {
        fail "cell $kit in [shown $path]: $message"
    }
    if {![is_number $area] || $area <= 0} {
        fail "area of $kit is '$area' in [shown $path]"
    }
    set states [dict create]
    foreach {key value} $groups {
        if {[dict exists $states $key]} {
            fail "$kit has two leakage_power groups when \"$key\" in [shown $path]"
        }
        dict set states $key $value
    }
    set result [dict create area [expr {double($area)}] file [file tail $path]]
    set picked {}
    dict for {state row} [dict get $facts states] {
        set when [lindex $row end]
        if {![dict exists $states [state_key $when]]} {
            fail "$kit has no leakage_power when \"$when\" in [shown $path]"
        }
        set value [dict get $states [state_key $when]]
        if {![is_number $value] || $value <= 0} {
            fail "leakage of $kit when \"$when\" is '$value' in [shown $path]"
        }
        set power [expr {$value * $scale}]
        dict set result states $state $power
        lappend picked $power
    }
    dict set result worst [pick::worst $picked "$kit states in [shown $path]"]
    return $result
}

# CRITICAL CHARGE
proc datasheet::strike_names {nodes flags} {
    set wanted {}
    foreach node $nodes {
        foreach value {0 1} {
            lappend wanted [name case_charge NODE $node VALUE $value]
            if {$flags} {
                lappend wanted [name case_flipped NODE $node VALUE $value]
            }
        }
    }
    return $wanted
}

# The bench's own per case flag decides a case that did not flip when it
# prints one; otherwise a charge at the search limit does, because the
# bisection never moves its upper end off the limit unless the cell flips.
proc datasheet::cases {run nodes} {
    variable search_limit
    set path [dict get $run path]
    set flags [regexp -line "^\\s*[name case_flipped NODE {[a-z0-9]+} VALUE {[01]}]\\s*=" [dict get $run text]]
    set values [figures [dict get $run text] [shown $path] [strike_names $nodes $flags]]
    set cases [dict create]
    foreach node $nodes {
        foreach value {0 1} {
            set key [name case_charge NODE $node VALUE $value]
            set charge [dict get $values $key]
            if {$charge < 0 || $charge > $search_limit * (1 + 1e-9)} {
                fail "$key is $charge fC in [shown $path], outside the search from 0 to [figure $search_limit] fC"
            }
            set at_limit [expr {abs($charge - $search_limit) <= 1e-9 * $search_limit}]
            if {$flags} {
                set flag_key [name case_flipped NODE $node VALUE $value]
                set flag [dict get $values $flag_key]
                if {$flag != 0 && $flag != 1} {
                    fail "$flag_key is [format %g $flag] in [shown $path], not 0 or 1"
                }
                if {!$flag && !$at_limit} {
                    fail "$flag_key is 0 in [shown $path] but $key is $charge fC, not the search limit"
                }
                set flipped [expr {$flag == 1}]
            } else {
                set flipped [expr {!$at_limit}]
            }
            dict set cases $node $value [expr {$flipped ? $charge : ""}]
        }
    }
    dict create cases $cases method [expr {$flags ? "flag" : "limit"}]
}

proc datasheet::least {cases} {
    set flipped {}
    dict for {node values} $cases {
        dict for {value charge} $values {
            if {$charge ne ""} {
                lappend flipped $charge
            }
        }
    }
    if {![llength $flipped]} {
        return ""
    }
    pick::least $flipped "critical charges"
}

# The least over a bench's cases, checked against the least and the flag
# that the bench printed; empty when no case flipped.
proc datasheet::bench_least {run} {
    variable search_limit
    variable agreement
    set path [shown [dict get $run path]]
    set values [dict get $run values]
    set least [least [dict get $run strike cases]]
    set flipped [dict get $values [name least_flipped]]
    set printed [dict get $values [name least_charge]]
    if {$flipped != 0 && $flipped != 1} {
        fail "[name least_flipped] is [format %g $flipped] in $path, not 0 or 1"
    }
    if {($least eq "") != ($flipped == 0)} {
        fail "[name least_flipped] is [format %g $flipped] in $path, which its cases contradict"
    }
    set expected [expr {$least eq "" ? $search_limit : $least}]
    if {![agrees $printed $expected $agreement]} {
        fail "[name least_charge] is [format %g $printed] in $path but the least case is [format %g $expected]"
    }
    return $least
}

# A case that never flipped in the bisection is no flip up to the limit only
# where the grid found no flip either.
proc datasheet::charge_text {charge {grid_clean 1}} {
    variable search_limit
    if {$charge eq ""} {
        if {!$grid_clean} {
            return "no flip in the bisection"
        }
        return "no flip up to [figure $search_limit] fC"
    }
    figure $charge
}

# Q GLITCH
proc datasheet::glitch_names {nodes} {
    concat [lmap node $nodes {name node_glitch NODE $node}] [list [name glitch]]
}

# Worst time past mid-rail per node, and the worst over the nodes checked
# against the one the bench printed.
proc datasheet::glitch {run nodes} {
    variable agreement
    set path [shown [dict get $run path]]
    set values [dict get $run values]
    set result [dict create]
    set picked {}
    foreach node $nodes {
        set key [name node_glitch NODE $node]
        set value [dict get $values $key]
        if {$value < 0} {
            fail "$key is $value in $path, not a time"
        }
        dict set result $node $value
        lappend picked $value
    }
    set worst [pick::worst $picked "Q glitches in $path"]
    set printed [dict get $values [name glitch]]
    if {![agrees $printed $worst $agreement]} {
        fail "[name glitch] is [format %g $printed] in $path but the worst node is [format %g $worst]"
    }
    dict set result worst $worst
    return $result
}

# STRIKE WINDOW
proc datasheet::window_names {nets} {
    set wanted {}
    foreach value {0 1} {
        foreach net $nets {
            lappend wanted [name window_case NET $net VALUE $value] [name window_case_latest NET $net VALUE $value]
        }
    }
    concat $wanted [lmap key {window window_latest window_upsets window_undecided window_edge
        window_from window_step window_points} {name $key}]
}

# The widest and the latest case, each checked against the one the bench
# printed. A window that reaches either end of the grid of strike times has
# no known width, so it voids the run.
proc datasheet::window {run nets} {
    variable agreement
    set path [shown [dict get $run path]]
    set values [dict get $run values]
    set from [dict get $values [name window_from]]
    set step [dict get $values [name window_step]]
    set points [count [dict get $values [name window_points]] "[name window_points] in $path"]
    if {$step <= 0 || $points < 2} {
        fail "the strike times in $path are $points every [format %g $step] ps, not a grid"
    }
    set end [expr {$from + ($points - 1) * $step}]
    set before [expr {$from - $step}]
    set tolerance [expr {1e-6 * $step}]
    set widths {}
    set latests {}
    set cases {}
    foreach value {0 1} {
        foreach net $nets {
            set width_key [name window_case NET $net VALUE $value]
            set latest_key [name window_case_latest NET $net VALUE $value]
            set width [dict get $values $width_key]
            set latest [dict get $values $latest_key]
            set steps [expr {$width / $step}]
            if {$width < 0 || abs($steps - round($steps)) * $step > $tolerance || $steps > $points} {
                fail "$width_key is [format %g $width] ps in $path, not a span of the grid"
            }
            if {$width == 0} {
                if {abs($latest - $before) > $tolerance} {
                    fail "$latest_key is [format %g $latest] ps in $path, but the case has no upset"
                }
            } elseif {$latest < $from - $tolerance || $latest > $end + $tolerance} {
                fail "$latest_key is [format %g $latest] ps in $path, outside the strike times"
            } else {
                lappend latests $latest
                lappend cases "$net with $value stored"
            }
            lappend widths $width
        }
    }
    set upsets [count [dict get $values [name window_upsets]] "[name window_upsets] in $path"]
    set undecided [count [dict get $values [name window_undecided]] "[name window_undecided] in $path"]
    set edge [count [dict get $values [name window_edge]] "[name window_edge] in $path"]
    if {$edge > 0} {
        fail "[name window_edge] is $edge in $path, so the window may be wider than the strike times"
    }
    if {$undecided > $upsets} {
        fail "[name window_undecided] is $undecided in $path, more than [name window_upsets] ($upsets)"
    }
    if {($upsets == 0) != ([llength $latests] == 0)} {
        fail "[name window_upsets] is $upsets in $path, which its cases contradict"
    }
    set widest [pick::worst $widths "window widths in $path"]
    set printed [dict get $values [name window]]
    if {![agrees $printed $widest $agreement]} {
        fail "[name window] is [format %g $printed] in $path but the widest case is [format %g $widest]"
    }
    set latest ""
    set expected $before
    if {[llength $latests]} {
        set latest [pick::worst $latests "latest upsets in $path"]
        set expected $latest
    }
    set printed [dict get $values [name window_latest]]
    if {abs($printed - $expected) > $tolerance} {
        fail "[name window_latest] is [format %g $printed] in $path but the latest case is [format %g $expected]"
    }
    dict create width $widest latest $latest upsets $upsets undecided $undecided \
        from $from step $step points $points cases $cases
}

# PAIR SEPARATION
proc datasheet::separation {python tool gds cell} {
    variable root
    if {![file isfile $gds]} {
        fail "missing layout: [shown $gds]"
    }
    if {![file isfile $tool]} {
        fail "missing pair separation tool: [shown $tool]"
    }
    set here [pwd]
    cd $root
    set status [catch {exec $python $tool $gds $cell 2>@1} output]
    cd $here
    if {$status} {
        fail "pair separation of $cell failed: [lindex [split $output \n] 0]"
    }
    set value [dict get [figures $output "the output of [shown $tool]" [list [name separation]]] [name separation]]
    if {$value <= 0} {
        fail "[name separation] is $value in the output of [shown $tool]"
    }
    return $value
}

proc datasheet::commit_title {} {
    variable root
    if {[catch {exec git -C $root log -1 --format=%s} title] || [string trim $title] eq ""} {
        fail "no commit title from git log: $title"
    }
    string trim $title
}

# RESTRUCTUREDTEXT
proc datasheet::table {title header rows} {
    set lines [list [string trimright ".. list-table:: $title"] "   :header-rows: 1" ""]
    foreach row [linsert $rows 0 $header] {
        set first 1
        foreach entry $row {
            if {[string trim $entry] eq ""} {
                fail "table $title would have a blank entry in the row [join $row { | }]"
            }
            lappend lines [expr {$first ? "   * - $entry" : "     - $entry"}]
            set first 0
        }
    }
    lappend lines ""
    join $lines \n
}

proc datasheet::heading {text mark} {
    return "$text\n[string repeat $mark [string length $text]]\n"
}

proc datasheet::paragraph {text} {
    set words [regexp -all -inline {\S+} $text]
    set lines {}
    set line ""
    foreach word $words {
        if {$line ne "" && [string length "$line $word"] > 78} {
            lappend lines $line
            set line $word
        } elseif {$line eq ""} {
            set line $word
        } else {
            append line " $word"
        }
    }
    lappend lines $line
    return "[join $lines \n]\n"
}

proc datasheet::corner_text {corner {supply 1}} {
    set text "[dict get $corner process], [format %g [dict get $corner temp]] C"
    if {$supply} {
        append text ", [format %g [dict get $corner vdd]] V"
    }
    return $text
}

# Strike times lie on a grid of whole picoseconds.
proc datasheet::picoseconds {value} {
    expr {round($value)}
}

proc datasheet::time_text {value} {
    if {$value < 0} {
        return "[picoseconds [expr {-$value}]] ps before"
    }
    return "[picoseconds $value] ps after"
}

proc datasheet::join_words {items} {
    if {[llength $items] < 2} {
        return [join $items]
    }
    return "[join [lrange $items 0 end-1] {, }] and [lindex $items end]"
}

# PAGE
proc datasheet::page {cell settings} {
    variable cells
    variable references
    variable signoff_corners
    variable signoff_config
    variable hot_corner
    variable leakage_vdd
    variable search_limit
    variable search_steps
    variable test_factor
    variable grid
    variable kit_prefix
    variable liberty_corner
    variable agreement

    if {![dict exists $cells $cell]} {
        fail "no facts for cell $cell; cells known: [join [dict keys $cells] {, }]"
    }
    set facts [dict get $cells $cell]
    set reference [dict get $facts reference]
    set reference_facts [dict get $references $reference]
    set kit [dict get $facts kit]
    set kit_short [string range $kit [string length $kit_prefix] end]
    dict with settings {}

    # INPUTS
    set signoff [report $report_path $cell]
    set leakage_bench [dict get $facts leakage]
    set strike_bench [dict get $facts strike]
    set reference_bench [dict get $reference_facts strike]
    set window_bench [dict get $facts window]
    set window_nets [dict get $facts window_nets]
    set leakage_runs [dict create]
    set strike_runs [dict create]
    set reference_runs [dict create]
    set window_runs [dict create]
    foreach corner $signoff_corners {
        # signoff names the run folder of a row read at a set supply after it
        set run [run_log $runs_path $leakage_bench ${corner}_vdd_$leakage_vdd leakage [leakage_names $facts]]
        if {abs([dict get $run corner vdd] - $leakage_vdd) > 1e-6} {
            fail "[shown [dict get $run path]] ran at [dict get $run corner vdd] V, not $leakage_vdd V"
        }
        dict set run leakage [leakage [dict get $run values] [dict get $run path] $facts]
        dict set leakage_runs $corner $run

        set run [run_log $runs_path $reference_bench $corner strike [list [name least_charge] [name least_flipped]]]
        dict set run strike [cases $run [dict get $reference_facts nodes]]
        dict set reference_runs $corner $run

        set run [run_log $runs_path $strike_bench $corner strike [concat [list [name least_charge] [name least_flipped] \
            [name reference_charge] [name test_charge] [name test_flips] [name pair_flips] [name grid_flips]] \
            [glitch_names [dict get $facts nodes]]]]
        dict set run strike [cases $run [dict get $facts nodes]]
        dict set run glitch [glitch $run [dict get $facts nodes]]
        dict set run grid_flips [count [dict get $run values [name grid_flips]] "[name grid_flips] in [shown [dict get $run path]]"]
        dict set strike_runs $corner $run

        set run [run_log $runs_path $window_bench $corner strike [concat [list [name reference_charge] [name test_charge]] \
            [window_names $window_nets]]]
        dict set run window [window $run $window_nets]
        dict set window_runs $corner $run
    }
    set hot_path [file join $hot_folder $leakage_bench.txt]
    set hot [leakage [hot_file $hot_path [leakage_names $facts]] $hot_path $facts]

    set leakage_corners {}
    foreach corner $signoff_corners {
        lappend leakage_corners $corner [dict get $leakage_runs $corner corner] [dict get $leakage_runs $corner leakage]
    }
    lappend leakage_corners hot $hot_corner $hot

    set liberty [dict create]
    set missing_liberty {}
    foreach {corner conditions figures} $leakage_corners {
        set path [kit_liberty $kit_folder $conditions]
        if {$path eq ""} {
            if {$corner eq $liberty_corner} {
                fail "no kit Liberty at [corner_text $conditions] in $kit_folder"
            }
            lappend missing_liberty "[dict get $conditions process] at [format %g [dict get $conditions temp]] C"
            continue
        }
        dict set liberty $corner [liberty_cell $path $facts $conditions]
    }

    # The DICE and window decks bisect the reference again and strike at ten
    # times its least; that least must agree with the reference's own bench to
    # within one bisection step.
    set step [expr {$search_limit / 2 ** $search_steps}]
    foreach corner $signoff_corners {
        set run [dict get $reference_runs $corner]
        set path [shown [dict get $run path]]
        if {[least [dict get $run strike cases]] eq ""} {
            fail "$reference did not flip up to [figure $search_limit] fC in $path, so there is no test charge"
        }
        dict set reference_runs $corner least [bench_least $run]
        dict set strike_runs $corner least [bench_least [dict get $strike_runs $corner]]

        foreach run [list [dict get $strike_runs $corner] [dict get $window_runs $corner]] {
            set own_path [shown [dict get $run path]]
            set values [dict get $run values]
            set own [dict get $values [name reference_charge]]
            set reference_least [dict get $reference_runs $corner least]
            if {abs($own - $reference_least) > $step} {
                fail "$reference's critical charge is [format %g $own] fC in $own_path but [format %g $reference_least] fC in $path"
            }
            set test [dict get $values [name test_charge]]
            if {![agrees $test [expr {$test_factor * $own}] $agreement]} {
                fail "[name test_charge] is [format %g $test] in $own_path, not $test_factor times [name reference_charge] ([format %g $own])"
            }
        }
    }

    # One grid of strike times serves every corner, so the page names it once.
    set first [dict get $window_runs [lindex $signoff_corners 0] window]
    foreach corner $signoff_corners {
        set window [dict get $window_runs $corner window]
        foreach key {from step points} {
            if {abs([dict get $window $key] - [dict get $first $key]) > 1e-6 * abs([dict get $first step])} {
                fail "the strike times in [shown [dict get $window_runs $corner path]] are not those of
                    [shown [dict get $window_runs [lindex $signoff_corners 0] path]]"
            }
        }
    }

    set separation_um [separation $python $tool $gds_path $cell]
    set title [commit_title]

    # TEXT
    set out {}
    lappend out ".. Written by [join [concat tclsh doc/datasheet.tcl $arguments]]"
    lappend out "   from the runs named under Runs. Change the generator or its inputs, not this page."
    lappend out ""
    lappend out [heading "$cell datasheet" =]
    lappend out [paragraph [dict get $facts summary]]

    lappend out [heading Area -]
    set area [dict get $signoff area]
    set kit_area [dict get $liberty $liberty_corner area]
    lappend out [table "Area (um2)" [list $cell $kit_short Ratio] \
        [list [list [figure $area] [figure $kit_area] [figure [expr {$area / $kit_area}]]]]]
    lappend out [paragraph "The area of $cell is signoff's figure for the drawn extent,
        and that of $kit_short is the area in the kit's Liberty."]

    lappend out [heading "Hold leakage" -]
    set corner_names {}
    foreach {corner conditions figures} $leakage_corners {
        lappend corner_names "[dict get $conditions process] at [format %g [dict get $conditions temp]] C"
    }
    set quoted {}
    set files {}
    foreach {corner conditions figures} $leakage_corners {
        if {[dict exists $liberty $corner]} {
            lappend quoted [dict get $conditions process]
            lappend files [dict get $liberty $corner file]
        }
    }
    set text "Leakage is the power drawn from the supplies while the cell holds
        ([dict get $facts hold]), for each combination of [join_words [dict get $facts columns]].
        The deck $leakage_bench simulates $cell and the kit's $kit side by side at
        [format %g $leakage_vdd] V, with the corners [join_words $corner_names].
        The kit's Liberty is quoted at [join_words $quoted] ([join_words $files])."
    if {[llength $missing_liberty]} {
        append text " It has no corner of the same process, temperature and supply
            for [join_words $missing_liberty]."
    }
    lappend out [paragraph $text]

    set header [list Corner {*}[dict get $facts columns] $cell "$kit_short, same deck" "$kit_short, kit Liberty"]
    set rows {}
    foreach {corner conditions figures} $leakage_corners {
        dict for {state row} [dict get $facts states] {
            set entry [list [corner_text $conditions] {*}[lrange $row 0 end-1] \
                [figure [dict get $figures ours $state]] [figure [dict get $figures kit $state]]]
            if {[dict exists $liberty $corner]} {
                lappend entry [figure [dict get $liberty $corner states $state]]
            } else {
                lappend entry "no corner"
            }
            lappend rows $entry
        }
    }
    lappend out [table "Hold leakage (pW)" $header $rows]

    set rows {}
    foreach {corner conditions figures} $leakage_corners {
        set entry [list [corner_text $conditions] [figure [dict get $figures ours_worst]] \
            [figure [dict get $figures kit_worst]] [figure [dict get $figures ratio]]]
        if {[dict exists $liberty $corner]} {
            lappend entry [figure [dict get $liberty $corner worst]]
        } else {
            lappend entry "no corner"
        }
        lappend rows $entry
    }
    lappend out [table "Worst hold state (pW)" \
        [list Corner $cell "$kit_short, same deck" "Ratio to $kit_short" "$kit_short, kit Liberty"] $rows]

    lappend out [heading "Critical charge" -]
    set methods {}
    foreach runs [list $strike_runs $reference_runs] {
        foreach corner $signoff_corners {
            lappend methods [dict get $runs $corner strike method]
        }
    }
    set text "Each storage node is struck with a current pulse while the cell holds, and the
        least charge that flips the stored bit is found by bisection between 0 and
        [figure $search_limit] fC in $search_steps steps. Before each bisection, every case of $cell
        is also struck at [join_words $grid] fC, because a bisection that never flips
        strikes only the upper half of the range. A case that held at every charge of the search is
        shown as no flip up to [figure $search_limit] fC."
    set flag [name case_flipped NODE NODE VALUE VALUE]
    switch -- [lsort -unique $methods] {
        flag {
            append text " The bench's flag for each case ($flag) decides this."
        }
        limit {
            append text " The benches print no flag for each case, so a charge printed
                at the search limit decides this."
        }
        default {
            append text " Where a bench prints a flag for each case ($flag), the flag
                decides this, and elsewhere a charge printed at the search limit does."
        }
    }
    set grid_flipped {}
    foreach corner $signoff_corners {
        set flips [dict get $strike_runs $corner grid_flips]
        if {$flips} {
            lappend grid_flipped "$flips at [dict get $strike_runs $corner corner process]"
        }
    }
    if {[llength $grid_flipped]} {
        append text " The grid found flips ([join_words $grid_flipped]), so there a case
            that never flipped in the bisection is shown as no flip in the bisection."
    } else {
        append text " The grid found no flip at [join_words $signoff_corners]."
    }
    lappend out [paragraph $text]

    set strike_corners [lmap corner $signoff_corners {
        corner_text [dict get $strike_runs $corner corner]
    }]
    foreach {who runs nodes} [list $cell $strike_runs [dict get $facts nodes] \
            $reference $reference_runs [dict get $reference_facts nodes]] {
        set grid_clean [dict create]
        foreach corner $signoff_corners {
            dict set grid_clean $corner [expr {![dict exists $runs $corner grid_flips] || [dict get $runs $corner grid_flips] == 0}]
        }
        set rows {}
        foreach node $nodes {
            foreach value {0 1} {
                set entry [list $node $value]
                foreach corner $signoff_corners {
                    lappend entry [charge_text [dict get $runs $corner strike cases $node $value] [dict get $grid_clean $corner]]
                }
                lappend rows $entry
            }
        }
        set entry [list least either]
        foreach corner $signoff_corners {
            lappend entry [charge_text [least [dict get $runs $corner strike cases]] [dict get $grid_clean $corner]]
        }
        lappend rows $entry
        lappend out [table "Critical charge of $who (fC)" [list Node Stored {*}$strike_corners] $rows]
    }

    lappend out [paragraph "Every storage node of $cell is then struck at the test
        charge, $test_factor times the least critical charge of $reference, and each pair of
        nodes that can upset the cell together is struck at the same charge.
        Signoff requires no single-node flip, and every such pair to flip, which
        shows that the test charge is large enough to upset the cell and that every
        struck net is a storage node."]
    set rows {}
    foreach corner $signoff_corners {
        set values [dict get $strike_runs $corner values]
        set path [shown [dict get $strike_runs $corner path]]
        lappend rows [list [corner_text [dict get $strike_runs $corner corner]] \
            [figure [dict get $values [name reference_charge]]] [figure [dict get $values [name test_charge]]] \
            [count [dict get $values [name test_flips]] "[name test_flips] in $path"] \
            [count [dict get $values [name pair_flips]] "[name pair_flips] in $path"]]
    }
    lappend out [table "Strikes at the test charge" \
        [list Corner "$reference least (fC)" "Test charge (fC)" "Single-node flips" "Two-node flips"] $rows]

    lappend out [paragraph "Q is buffered from [dict get $facts output_node] alone, so a strike that the
        cell recovers from can still drive Q to the wrong side of mid-rail for a while. The
        figure is the time that Q spends past mid-rail on the wrong side after a single-node
        strike at the test charge, the worst of both stored values. A Q that never comes back
        counts to the end of the run. No limit applies to this figure."]
    set rows {}
    foreach node [concat [dict get $facts nodes] worst] {
        set entry [list $node]
        foreach corner $signoff_corners {
            lappend entry [figure [dict get $strike_runs $corner glitch $node]]
        }
        lappend rows $entry
    }
    lappend out [table "Q glitch at the test charge (ps)" [list "Struck node" {*}$strike_corners] $rows]

    lappend out [heading "Strike window" -]
    set window [dict get $window_runs [lindex $signoff_corners 0] window]
    set from [dict get $window from]
    set end [expr {$from + ([dict get $window points] - 1) * [dict get $window step]}]
    set upset_cases {}
    foreach corner $signoff_corners {
        foreach item [dict get $window_runs $corner window cases] {
            if {$item ni $upset_cases} {
                lappend upset_cases $item
            }
        }
    }
    set text "Near the falling edge of GATE the access devices still tie the storage nodes
        to D and db, so one strike can disturb two nodes of the same value at once. The deck
        $window_bench strikes [join_words $window_nets] at the test charge, with each stored value,
        every [picoseconds [dict get $window step]] ps from [time_text $from] to [time_text $end] the 50 % point
        of GATE's fall. A strike time belongs to the window when the cell did not hold
        afterwards, flipped or left undecided. The width spans the first to the last such time
        of one case, and the latest time is given from the 50 % point, negative before it."
    if {[llength $upset_cases]} {
        append text " Upsets came from [join_words $upset_cases]."
    }
    lappend out [paragraph $text]
    set rows {}
    foreach corner $signoff_corners {
        set run [dict get $window_runs $corner]
        set window [dict get $run window]
        set latest [dict get $window latest]
        lappend rows [list [corner_text [dict get $run corner]] [figure [dict get $run values [name test_charge]]] \
            [picoseconds [dict get $window width]] [expr {$latest eq "" ? "no upset" : [picoseconds $latest]}] \
            [dict get $window upsets]]
    }
    lappend out [table "Strike window at the test charge" \
        [list Corner "Test charge (fC)" "Width (ps)" "Latest upset (ps)" "Upset strikes"] $rows]
    lappend out [paragraph "The critical charges, the strikes at the test charge and the Q
        glitch above hold for strikes outside this window, with a clean GATE."]

    lappend out [heading "Pair separation" -]
    lappend out [paragraph "The layout keeps apart the two nodes of every pair that can
        upset the cell together. The figure is the least distance between the drains
        of any such pair, measured on the GDS."]
    lappend out [table "Pair separation (um)" [list Figure Value] \
        [list [list "Least distance between the nodes of a pair" [figure $separation_um]]]]

    lappend out [heading Runs -]
    lappend out [paragraph "The figures come from these runs, made at the commit \"$title\"."]
    set python_shown [expr {$python eq [default_python] ? {$PYTHON_EXE} : $python}]
    set rows [list \
        [list "Area, hold leakage at [join_words $signoff_corners], critical charges, strikes and strike window" \
            "``signoff run $signoff_config`` (signoff [dict get $signoff version], verdict [dict get $signoff verdict])"] \
        [list "Hold leakage at [corner_text $hot_corner 0]" "``make leakage-hot``"] \
        [list "$kit_short area and Liberty leakage" "the kit's Liberty, [join_words $files]"] \
        [list "Pair separation" "``$python_shown [shown $tool] [shown $gds_path] $cell``"]]
    lappend out [table "Runs" [list Figures Run] $rows]

    return "[string trimright [join $out \n]]\n"
}

# COMMAND LINE
proc datasheet::default_python {} {
    if {[info exists ::env(PYTHON_EXE)]} {
        return $::env(PYTHON_EXE)
    }
    return ""
}

proc datasheet::usage {} {
    fail "usage: tclsh doc/datasheet.tcl ?-check? ?-report FILE? ?-runs DIR? ?-hot DIR? ?-kit DIR? ?-gds DIR? ?-python EXE? ?-tool SCRIPT? CELL ?OUTPUT?"
}

# A page against the one a run gives, in words, less the sentence that names
# the commit, so a committed page whose figures a run no longer gives is found.
proc datasheet::same_figures {committed run} {
    set sentence {The figures come from these runs, made at the commit "[^"]*"\.}
    foreach name {committed run} {
        set words [string trim [regsub -all {\s+} [set $name] " "]]
        set $name [regsub $sentence $words ""]
    }
    expr {$committed eq $run}
}

proc datasheet::main {arguments} {
    variable root
    set options [dict create \
        -report [file join $root build signoff purlin report.json] \
        -runs [file join $root build signoff purlin spec] \
        -hot [file join $root build leakage_hot] \
        -kit "" \
        -gds [file join $root build gds] \
        -python [default_python] \
        -tool [file join $root tools pair_separation.py]]
    if {[info exists ::env(PDK_ROOT)]} {
        dict set options -kit [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib]
    }
    set words $arguments
    set check [expr {[lindex $words 0] eq "-check"}]
    if {$check} {
        set words [lrange $words 1 end]
    }
    while {[string match -* [lindex $words 0]]} {
        set option [lindex $words 0]
        if {![dict exists $options $option] || [llength $words] < 2} {
            usage
        }
        set value [lindex $words 1]
        dict set options $option [expr {$option eq "-python" ? $value : [file normalize $value]}]
        set words [lrange $words 2 end]
    }
    if {[llength $words] < 1 || [llength $words] > 2} {
        usage
    }
    lassign $words cell output
    if {$output eq ""} {
        set output [file join $root doc datasheets $cell.rst]
    }
    if {[dict get $options -kit] eq ""} {
        fail "PDK_ROOT is not set and no -kit folder is given"
    }
    if {[dict get $options -python] eq ""} {
        fail "PYTHON_EXE is not set and no -python is given"
    }
    set settings [dict create \
        report_path [dict get $options -report] \
        runs_path [dict get $options -runs] \
        hot_folder [dict get $options -hot] \
        kit_folder [dict get $options -kit] \
        gds_path [file join [dict get $options -gds] $cell.gds] \
        python [dict get $options -python] \
        tool [dict get $options -tool] \
        arguments [lsearch -all -inline -not -exact $arguments -check]]
    set text [page $cell $settings]

    if {$check} {
        set committed [read_file $output "committed page"]
        if {![same_figures $committed $text]} {
            fail "[shown $output] differs from the page this run gives; run make datasheets and commit"
        }
        puts "datasheet: [shown $output] gives the figures of this run"
        return
    }

    # The page is written whole or not at all.
    file mkdir [file dirname $output]
    set partial $output.partial
    set handle [open $partial w]
    puts -nonewline $handle $text
    close $handle
    file rename -force $partial $output
    puts "datasheet: wrote [shown $output]"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {datasheet::main $argv} message]} {
        puts stderr "datasheet: [regsub -all {\s*\n\s*} $message { }]"
        exit 1
    }
}
