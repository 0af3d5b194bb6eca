package require Tcl 8.6
package require json

set datasheet_root [file normalize [file join [file dirname [info script]] ..]]
source [file join $datasheet_root char ngspice.tcl]
source [file join $datasheet_root char pick.tcl]
source [file join $datasheet_root char liberty_read.tcl]

namespace eval datasheet {
    variable root $::datasheet_root

    # BENCH FIGURES
    # STATE, NODE and VALUE are filled in per hold state and per struck case,
    # and NET, LEVEL, DIRECTION, FALL and CASE per case of the every-net deck.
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
        grid_points       grid_points
        grid_point        grid_point_POINT_fc
        search_limit      search_limit_fc
        search_halvings   search_halvings
        reference_search_limit    ref_search_limit_fc
        reference_search_halvings ref_search_halvings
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
        window_coarse     window_coarse
        separation        pair_separation_um
        nets_case         qcrit_NET_storedVALUE_dLEVEL_DIRECTION_fallFALL_fc
        nets_least        nets_qcrit_fc
        nets_least_case   {least critical charge}
        nets_least_on     least_on_NET
        nets_cases        nets_cases
        nets_flipped      nets_flipped_cases
        nets_search_limit nets_search_limit_fc
        nets_halvings     nets_halvings
        nets_undecided    nets_undecided
        fixed_case        fixed_CASE_NET_flipped
        fixed_flips       fixed_flips
        fixed_runs        fixed_runs
    }

    # Figures that void a run unless they are 0.
    variable guards {
        leakage {readback_errors kit_readback_errors}
        netlist {kit_readback_errors}
        strike {undecided wrong_sense}
    }

    # Measures that a bench's search expects to fail, as in its [[bench]] row.
    variable may_fail {}

    # SEARCH
    variable test_factor 10                 ;# test charge over the reference's
    variable agreement 1e-4                 ;# printed worst or least against the one picked here

    # RUNS
    variable signoff_config signoff/purlin.toml
    variable signoff_name purlin
    variable signoff_corners {
        tt {process tt temp 25 vdd 1.8}
        ss {process ss temp 100 vdd 1.6}
    }
    variable hot_corner {name ff process ff temp 125 vdd 1.8}
    variable leakage_vdd 1.8
    variable netlist_file BENCH_netlist_PROCESS.txt  ;# the kit cell from its SPICE netlist, beside the hot corner
    variable library_prefix purlin_guard__
    variable kit_prefix sky130_fd_sc_hd__
    variable liberty_corner tt              ;# the kit's Liberty must have this corner

    # TIMING
    # Every timing table is read at one point, which lies on our grid and
    # inside the kit's.
    variable slew 0.15                      ;# ns, input, related and constrained pins alike
    variable load 0.004                     ;# pF
    variable table_variables {
        delay {input_net_transition total_output_net_capacitance}
        constraint {related_pin_transition constrained_pin_transition}
        width {related_pin_transition}
    }
    # Both libraries must measure delay and slew alike for their figures to
    # stand side by side.
    variable thresholds {
        input_threshold_pct_rise input_threshold_pct_fall
        output_threshold_pct_rise output_threshold_pct_fall
        slew_lower_threshold_pct_rise slew_lower_threshold_pct_fall
        slew_upper_threshold_pct_rise slew_upper_threshold_pct_fall
        slew_derate_from_library
    }

    # CELLS
    # Per cell: its pins and timing figures, the kit cell beside it, its
    # leakage bench and hold states with the kit's Liberty state for each. A
    # storage cell adds its strike bench, its critical-charge bench (search),
    # storage nodes, output stage and reference, the window keys where it has a
    # window bench and the every-net bench where it has one, and a note on the
    # drivers of its inputs in the strike decks. A timing figure
    # with "kit none" has no arc in the kit cell. Where several tables are
    # named, the worst is given.
    variable cells {
        dice_lat_1 {
            function {DICE latch, transparent while GATE is high}
            summary {Four nodes (n0 to n3) hold the bit, and the other three restore a struck one.}
            pins {
                D    {data}
                GATE {gate, transparent while high}
                Q    {stored bit}
            }
            timing {
                {D to Q, rise (ns)}               {kind delay pin Q related D type combinational tables cell_rise}
                {D to Q, fall (ns)}               {kind delay pin Q related D type combinational tables cell_fall}
                {GATE to Q, rise (ns)}            {kind delay pin Q related GATE type rising_edge tables cell_rise}
                {GATE to Q, fall (ns)}            {kind delay pin Q related GATE type rising_edge tables cell_fall}
                {Setup, D to GATE falling (ns)}   {kind constraint pin D related GATE type setup_falling
                                                   tables {rise_constraint fall_constraint}}
                {Hold, D to GATE falling (ns)}    {kind constraint pin D related GATE type hold_falling
                                                   tables {rise_constraint fall_constraint}}
                {GATE high, minimum width (ns)}   {kind width pin GATE related GATE type min_pulse_width
                                                   tables rise_constraint}
            }
            hold {while the cell holds (GATE low)}
            kit sky130_fd_sc_hd__dlxtp_1
            leakage leak_dice_lat_1
            strike strike_dice_lat_1
            search qcrit_dice_lat_1
            window strike_window_dice_lat_1
            window_nets {n0 n1 n2 n3 db1 db3 d0 d2 de}
            window_edge {GATE fall}
            nets strike_nets_dice_lat_1
            output {a C-element of n1 and n3}
            drivers {GATE is ideal in every strike deck. Behind the kit's buf_1 on GATE and D, n1
                upsets the cell at 463 fC at tt and 443 fC at ss (doc/strike.rst).}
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

proc datasheet::agrees {printed picked tolerance} {
    expr {abs($printed - $picked) <= $tolerance * max(abs($printed), abs($picked))}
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
    foreach line [ngspice::log_problems $text $expected] {
        if {[regexp -nocase {Error: measure|^meas(ure)?\s.*failed!} $line]} {
            fail "ngspice failed a measure in [shown $path]: $line"
        }
        fail "ngspice ended with an error in [shown $path]: $line"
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
        if {![number::valid $value]} {
            fail "$figure is '$value', not a number, in $where"
        }
        dict set values $figure [expr {double($value)}]
    }
    return $values
}

# Process, supply and temperature from the title that signoff gives the run.
proc datasheet::log_corner {text path} {
    if {![regexp -line {^Circuit: \* run at (\w+), ([-+0-9.eE]+) v, ([-+0-9.eE]+) c\s*$} $text -> process vdd temp]
            || ![number::valid $vdd] || ![number::valid $temp]} {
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
    if {![number::valid $area] || $area <= 0} {
        fail "$area_name is '$area' in [shown $path], not an area"
    }
    dict set report area [expr {double($area)}]
    return $report
}

# HOLD LEAKAGE
proc datasheet::leakage_names {facts {sides {ours kit}}} {
    set wanted {}
    foreach side $sides {
        set state_key [expr {$side eq "ours" ? "state" : "kit_state"}]
        foreach state [dict keys [dict get $facts states]] {
            lappend wanted [name $state_key STATE $state]
        }
        lappend wanted [name [expr {$side eq "ours" ? "worst" : "kit_worst"}]]
    }
    if {$sides eq {ours kit}} {
        lappend wanted [name ratio]
    }
    return $wanted
}

# One side's states, its worst picked here and checked against the one the
# bench printed.
proc datasheet::side {values path facts side} {
    variable agreement
    set state_key [expr {$side eq "ours" ? "state" : "kit_state"}]
    set worst_key [expr {$side eq "ours" ? "worst" : "kit_worst"}]
    set states [dict create]
    foreach state [dict keys [dict get $facts states]] {
        set key [name $state_key STATE $state]
        set value [dict get $values $key]
        if {$value <= 0} {
            fail "$key is $value in [shown $path], not a leakage"
        }
        dict set states $state $value
    }
    set worst [pick::worst [dict values $states] "hold states in [shown $path]"]
    set printed [dict get $values [name $worst_key]]
    if {![agrees $printed $worst $agreement]} {
        fail "[name $worst_key] is $printed in [shown $path] but the worst state is $worst"
    }
    dict create states $states worst $worst
}

proc datasheet::leakage {values path facts} {
    variable agreement
    set result [dict create]
    foreach side {ours kit} {
        set figures [side $values $path $facts $side]
        dict set result $side [dict get $figures states]
        dict set result ${side}_worst [dict get $figures worst]
    }
    set ratio [expr {[dict get $result ours_worst] / [dict get $result kit_worst]}]
    set printed [dict get $values [name ratio]]
    if {![agrees $printed $ratio $agreement]} {
        fail "[name ratio] is $printed in [shown $path] but the worst states give $ratio"
    }
    dict set result ratio $ratio
    return $result
}

# Figure files of make leakage-hot: a comment line that names the corner,
# then one "name = value" line per figure.
proc datasheet::hot_file {path wanted kind corner what} {
    set text [read_file $path $what]
    set lines [split [string trimright $text] \n]
    set first [lindex $lines 0]
    if {![regexp {^\s*[*#]} $first]} {
        fail "[shown $path] does not begin with a comment line"
    }
    if {![regexp {\m([a-z]+)\s+(-?[0-9]+(?:\.[0-9]+)?)\s*C\s+([0-9]+(?:\.[0-9]+)?)\s*V\M} $first -> process temp vdd]} {
        fail "the first line of [shown $path] does not name its corner"
    }
    if {$process ne [dict get $corner process] || abs($temp - [dict get $corner temp]) > 1e-6
            || abs($vdd - [dict get $corner vdd]) > 1e-6} {
        fail "[shown $path] is at $process, $temp C, $vdd V, not [corner_text $corner]"
    }
    foreach line [lrange $lines 1 end] {
        if {[string trim $line] eq ""} continue
        if {![regexp {^\s*[A-Za-z_][A-Za-z0-9_]*\s*=\s*\S+\s*$} $line]} {
            fail "garbled line in [shown $path]: [string trim $line]"
        }
    }
    set values [figures [join [lrange $lines 1 end] \n] [shown $path] [concat $wanted [guard_names $kind]]]
    guard $values $kind [shown $path]
    return $values
}

# The kit cell from its SPICE netlist, run by make leakage-hot in the deck of
# our cell. Our figures in that file repeat the extracted cell, so only the
# kit's are read.
proc datasheet::netlist_leakage {folder bench facts corner} {
    variable netlist_file
    set path [file join $folder [string map [list BENCH $bench PROCESS [dict get $corner process]] $netlist_file]]
    set values [hot_file $path [leakage_names $facts kit] netlist $corner "kit netlist leakage"]
    side $values $path $facts kit
}

# LIBERTY
# Liberty files are named PREFIXPROCESS_TEMPC_VOLTAGE.lib, as tt_025C_1v80
# or ss_n40C_1v60; only a file of the corner's process, temperature and
# supply is read.
proc datasheet::liberty_path {folder prefix corner what} {
    if {![file isdirectory $folder]} {
        fail "missing $what folder: $folder"
    }
    set pattern "^[string map {. \\.} $prefix](\[a-z\]+)_(n?)(\[0-9\]+)C_(\[0-9\]+)v(\[0-9\]+)\\.lib\$"
    foreach path [lsort [glob -nocomplain -directory $folder $prefix*.lib]] {
        if {![regexp $pattern [file tail $path] -> process minus temp whole fraction]} continue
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

# Factors to ns and to pF.
proc datasheet::time_unit {text path} {
    if {![regexp {\mtime_unit\s*:\s*"?(1|10|100)(ps|ns|us)"?\s*;} $text -> scale unit]} {
        fail "no time_unit in [shown $path]"
    }
    expr {$scale * [dict get {ps 1e-3 ns 1.0 us 1e3} $unit]}
}

proc datasheet::capacitance_unit {text path} {
    if {![regexp -nocase {\mcapacitive_load_unit\s*\(\s*([0-9.eE+-]+)\s*,\s*"?(ff|pf)"?\s*\)\s*;} $text -> scale unit]
            || ![number::valid $scale] || $scale <= 0} {
        fail "no capacitive_load_unit in [shown $path]"
    }
    expr {$scale * [dict get {ff 1e-3 pf 1.0} [string tolower $unit]]}
}

proc datasheet::thresholds {text path} {
    variable thresholds
    set result [dict create]
    foreach key $thresholds {
        set found [regexp -all -inline "\\m$key\\s*:\\s*\"?(\[^;\"\]*)\"?\\s*;" $text]
        if {[llength $found] != 2} {
            fail "[shown $path] gives $key [expr {[llength $found] / 2}] times, not once"
        }
        set value [string trim [lindex $found 1]]
        if {![number::valid $value]} {
            fail "$key is '$value' in [shown $path], not a number"
        }
        dict set result $key [expr {double($value)}]
    }
    return $result
}

proc datasheet::same_thresholds {ours kit} {
    dict for {key value} [dict get $ours thresholds] {
        set other [dict get $kit thresholds $key]
        if {$value != $other} {
            fail "$key is [format %g $value] in [shown [dict get $ours path]] but [format %g $other]
                in [shown [dict get $kit path]], so their timing does not compare"
        }
    }
}

# One group found by its braces, so that only it is parsed.
proc datasheet::group_text {text type name path} {
    set quoted [regsub -all {[][\\.*+?(){}^$|]} $name {\\&}]
    if {![regexp -indices "\\m$type\\s*\\(\\s*\"?$quoted\"?\\s*\\)\\s*\\x7b" $text found]} {
        fail "no $type $name in [shown $path]"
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
    fail "$type $name is not closed in [shown $path]"
}

proc datasheet::parsed {text what path} {
    if {[catch {liberty_read::parse $text} group]} {
        fail "$what in [shown $path]: $group"
    }
    return $group
}

# One cell of a Liberty file at the corner it must be at, with the units and
# thresholds of its library. The library's attributes are read from the text
# ahead of its first cell.
proc datasheet::liberty {path cell corner what} {
    set text [read_file $path $what]
    foreach {key want} [list nom_temperature [dict get $corner temp] nom_voltage [dict get $corner vdd]] {
        if {![regexp "\\m$key\\s*:\\s*(\[-+0-9.eE\]+)\\s*;" $text -> value] || ![number::valid $value]
                || abs($value - $want) > 1e-6} {
            fail "[shown $path] is not at $key $want"
        }
    }
    set header $text
    if {[regexp -indices {\mcell\s*\(} $text found]} {
        set header [string range $text 0 [lindex $found 0]-1]
    }
    dict create path $path file [file tail $path] cell $cell conditions $corner header $header \
        group [parsed [group_text $text cell $cell $path] "cell $cell" $path] \
        power [power_unit $header $path] time [time_unit $header $path] \
        capacitance [capacitance_unit $header $path] thresholds [thresholds $header $path]
}

proc datasheet::liberty_area {liberty} {
    set cell [dict get $liberty cell]
    set path [dict get $liberty path]
    if {[catch {liberty_read::attribute [dict get $liberty group] area} area]} {
        fail "cell $cell in [shown $path]: $area"
    }
    if {![number::valid $area] || $area <= 0} {
        fail "area of $cell is '$area' in [shown $path]"
    }
    expr {double($area)}
}

# A when written in another order of its terms is the same state.
proc datasheet::state_key {when} {
    join [lsort [split [string map {" " ""} $when] &]] &
}

# The kit cell's leakage in each hold state, in pW, and the worst of them.
proc datasheet::liberty_leakage {liberty facts} {
    set cell [dict get $liberty cell]
    set path [dict get $liberty path]
    set states [dict create]
    if {[catch {
        foreach leakage [liberty_read::children [dict get $liberty group] leakage_power] {
            set key [state_key [liberty_read::attribute $leakage when ""]]
            if {[dict exists $states $key]} {
                error "two leakage_power groups when \"$key\""
            }
            dict set states $key [liberty_read::attribute $leakage value]
        }
    } message]} {
        fail "cell $cell in [shown $path]: $message"
    }
    set result [dict create]
    dict for {state row} [dict get $facts states] {
        set when [lindex $row end]
        if {![dict exists $states [state_key $when]]} {
            fail "$cell has no leakage_power when \"$when\" in [shown $path]"
        }
        set value [dict get $states [state_key $when]]
        if {![number::valid $value] || $value <= 0} {
            fail "leakage of $cell when \"$when\" is '$value' in [shown $path]"
        }
        dict set result states $state [expr {$value * [dict get $liberty power]}]
    }
    dict set result worst [pick::worst [dict values [dict get $result states]] "$cell states in [shown $path]"]
    return $result
}

# TIMING TABLES
# Where a value lies in an index: the entries on either side and the weight
# of the upper one. A value on an entry gives that entry alone, so a grid
# point reads the table exactly. The point is converted to each library's
# units, so an entry is matched to within a rounding error.
proc datasheet::bracket {index value what} {
    foreach entry $index position [lsearch -all $index *] {
        if {abs($value - $entry) <= 1e-9 * max(abs($value), abs($entry))} {
            return [list $position $position 0.0]
        }
    }
    if {$value < [lindex $index 0] || $value > [lindex $index end]} {
        fail "[format %g $value] is outside $what, from [format %g [lindex $index 0]] to [format %g [lindex $index end]]"
    }
    foreach low [lrange $index 0 end-1] high [lrange $index 1 end] position [lsearch -all $index *] {
        if {$value > $low && $value < $high} {
            return [list $position [expr {$position + 1}] [expr {($value - $low) / ($high - $low)}]]
        }
    }
}

# Linear in each index between the four entries around the point (two for a
# table of one index). A point outside the table fails rather than being
# extrapolated. Returns the value and whether the point is a grid point.
proc datasheet::interpolate {table point what} {
    set indices [dict get $table index]
    set rows [dict get $table values]
    if {[llength $point] != [llength $indices]} {
        fail "$what has [llength $indices] indices, not [llength $point]"
    }
    lassign [bracket [lindex $indices 0] [lindex $point 0] "index_1 of $what"] low high weight
    if {[llength $indices] == 1} {
        set rows [lmap value [lindex $rows 0] {list $value}]
        lassign {0 0 0.0} left right share
    } else {
        lassign [bracket [lindex $indices 1] [lindex $point 1] "index_2 of $what"] left right share
    }
    set value [expr {(1 - $weight) * (1 - $share) * [lindex $rows $low $left]
        + $weight * (1 - $share) * [lindex $rows $high $left]
        + (1 - $weight) * $share * [lindex $rows $low $right]
        + $weight * $share * [lindex $rows $high $right]}]
    list $value [expr {$low == $high && $left == $right}]
}

proc datasheet::index_values {group key what} {
    if {[catch {liberty_read::attribute $group $key} arguments]} {
        fail "$what has no $key"
    }
    set index {}
    foreach entry [split [join $arguments ,] ,] {
        set entry [string trim $entry]
        if {![number::valid $entry]} {
            fail "$key of $what has '$entry', not a number"
        }
        lappend index [expr {double($entry)}]
    }
    foreach low [lrange $index 0 end-1] high [lrange $index 1 end] {
        if {$high <= $low} {
            fail "$key of $what does not rise: [join $index {, }]"
        }
    }
    return $index
}

# The variables of a table's template must be those the point is given in.
proc datasheet::template {liberty name kind what} {
    variable table_variables
    set path [dict get $liberty path]
    set group [parsed [group_text [dict get $liberty header] lu_table_template $name $path] "template $name" $path]
    set want [dict get $table_variables $kind]
    set found {}
    for {set number 1} {$number <= [llength $want]} {incr number} {
        lappend found [liberty_read::attribute $group variable_$number ""]
    }
    if {$found ne $want || [liberty_read::attribute $group variable_[expr {[llength $want] + 1}] ""] ne ""} {
        fail "template $name of $what in [shown $path] has the variables [join $found {, }], not [join $want {, }]"
    }
}

proc datasheet::liberty_table {liberty timing name kind what} {
    set tables [liberty_read::children $timing $name]
    if {[llength $tables] != 1} {
        fail "$what has [llength $tables] $name tables in [shown [dict get $liberty path]], not one"
    }
    set group [lindex $tables 0]
    set where "$name of $what in [shown [dict get $liberty path]]"
    template $liberty [lindex [dict get $group names] 0] $kind $what
    set count [expr {$kind eq "width" ? 1 : 2}]
    set indices [lmap key [lrange {index_1 index_2} 0 $count-1] {index_values $group $key $where}]
    if {[catch {liberty_read::table $group} rows]} {
        fail "$where: $rows"
    }
    set shape [expr {$count == 1 ? [list 1 [llength [lindex $indices 0]]] : [lmap index $indices {llength $index}]}]
    if {[llength $rows] != [lindex $shape 0] || [lsort -unique [lmap row $rows {llength $row}]] != [lindex $shape 1]} {
        fail "$where has values of another shape than its indices ([join $shape { by }])"
    }
    dict create index $indices values $rows
}

proc datasheet::pin_group {liberty pin} {
    set found [lmap group [liberty_read::children [dict get $liberty group] pin] {
        if {$pin ni [dict get $group names]} continue
        set group
    }]
    if {[llength $found] != 1} {
        fail "[dict get $liberty cell] has [llength $found] pins $pin in [shown [dict get $liberty path]], not one"
    }
    lindex $found 0
}

# Liberty leaves out timing_type where it is combinational.
proc datasheet::timing_group {liberty pin related type} {
    set found [lmap group [liberty_read::children [pin_group $liberty $pin] timing] {
        if {[liberty_read::attribute $group related_pin ""] ne $related
            || [liberty_read::attribute $group timing_type combinational] ne $type} continue
        set group
    }]
    if {[llength $found] != 1} {
        fail "[dict get $liberty cell] has [llength $found] timing groups $related to $pin ($type)
            in [shown [dict get $liberty path]], not one"
    }
    lindex $found 0
}

# A timing figure of a cell in ns, and whether every table was read at a
# grid point.
proc datasheet::arc {liberty figure arc} {
    variable slew
    variable load
    variable table_variables
    set kind [dict get $arc kind]
    if {![dict exists $table_variables $kind]} {
        fail "$figure is of the kind $kind, which has no tables"
    }
    set what "$figure of [dict get $liberty cell]"
    set timing [timing_group $liberty [dict get $arc pin] [dict get $arc related] [dict get $arc type]]
    set slew_here [expr {$slew / [dict get $liberty time]}]
    set point [dict get [list delay [list $slew_here [expr {$load / [dict get $liberty capacitance]}]] \
        constraint [list $slew_here $slew_here] width [list $slew_here]] $kind]
    set values {}
    set exact 1
    foreach name [dict get $arc tables] {
        lassign [interpolate [liberty_table $liberty $timing $name $kind $what] $point "$name of $what"] value on_grid
        lappend values $value
        set exact [expr {$exact && $on_grid}]
    }
    list [expr {[pick::worst $values $what] * [dict get $liberty time]}] $exact
}

# Every timing figure of the cell's facts, as figure {value exact}, or
# "none" where the kit cell has no such arc.
proc datasheet::timing {liberty facts kit} {
    set result [dict create]
    dict for {figure arc} [dict get $facts timing] {
        if {$kit && [dict exists $arc kit] && [dict get $arc kit] eq "none"} {
            dict set result $figure none
            continue
        }
        dict set result $figure [arc $liberty $figure $arc]
    }
    return $result
}

proc datasheet::capacitance {liberty pin} {
    set value [liberty_read::attribute [pin_group $liberty $pin] capacitance ""]
    if {![number::valid $value] || $value <= 0} {
        fail "capacitance of pin $pin is '$value' in [shown [dict get $liberty path]]"
    }
    expr {$value * [dict get $liberty capacitance] * 1e3}
}

# Direction from the Liberty, and the capacitance of each input in fF. Every
# pin of the Liberty cell must be in the facts, and the other way round.
proc datasheet::pins {liberty facts} {
    set listed [dict keys [dict get $facts pins]]
    set given [concat {*}[lmap group [liberty_read::children [dict get $liberty group] pin] {dict get $group names}]]
    foreach pin $given {
        if {$pin ni $listed} {
            fail "pin $pin of [dict get $liberty cell] in [shown [dict get $liberty path]] is not in its facts"
        }
    }
    set result [dict create]
    foreach pin $listed {
        set direction [liberty_read::attribute [pin_group $liberty $pin] direction ""]
        if {$direction ni {input output inout}} {
            fail "pin $pin has direction '$direction' in [shown [dict get $liberty path]]"
        }
        set capacitance ""
        if {$direction eq "input"} {
            set capacitance [capacitance $liberty $pin]
        }
        dict set result $pin [dict create direction $direction capacitance $capacitance]
    }
    return $result
}

# The kit cell's capacitance of each of our inputs, or "none" where it has
# no such pin.
proc datasheet::kit_pins {liberty pins} {
    set given [concat {*}[lmap group [liberty_read::children [dict get $liberty group] pin] {dict get $group names}]]
    set result [dict create]
    dict for {pin entry} $pins {
        if {[dict get $entry direction] ne "input"} continue
        if {$pin in $given} {
            dict set result $pin [capacitance $liberty $pin]
        } else {
            dict set result $pin none
        }
    }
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
    set search_limit [dict get $run search limit]
    set path [dict get $run path]
    set flags [regexp -line "^\\s*[name case_flipped NODE {[a-z0-9]+} VALUE {[01]}]\\s*=" [dict get $run text]]
    set values [figures [dict get $run text] [shown $path] [strike_names $nodes $flags]]
    set cases [dict create]
    foreach node $nodes {
        foreach value {0 1} {
            set key [name case_charge NODE $node VALUE $value]
            set charge [dict get $values $key]
            if {$charge < 0 || $charge > $search_limit * (1 + 1e-9)} {
                fail "$key is $charge fC in [shown $path], outside the search from 0 to [number::figure $search_limit] fC"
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
    variable agreement
    set search_limit [dict get $run search limit]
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
proc datasheet::charge_text {charge search_limit {grid_clean 1}} {
    if {$charge eq ""} {
        if {!$grid_clean} {
            return "no flip in the bisection"
        }
        return "no flip up to [number::figure $search_limit] fC"
    }
    number::figure $charge
}

# SEARCH
# The limit and halvings of one search in a run, under its figure names.
proc datasheet::run_search {run limit_key halvings_key} {
    set path [shown [dict get $run path]]
    set values [dict get $run values]
    set limit [dict get $values [name $limit_key]]
    if {$limit <= 0} {
        fail "[name $limit_key] is [format %g $limit] in $path, not a charge"
    }
    set halvings [count [dict get $values [name $halvings_key]] "[name $halvings_key] in $path"]
    if {$halvings < 1} {
        fail "[name $halvings_key] is 0 in $path, so there was no bisection"
    }
    dict create limit $limit halvings $halvings path $path \
        limit_name [name $limit_key] halvings_name [name $halvings_key]
}

# The charges struck before each bisection, in the order the bench printed
# them.
proc datasheet::grid_charges {run} {
    set path [shown [dict get $run path]]
    set text [dict get $run text]
    set points [count [dict get $run values [name grid_points]] "[name grid_points] in $path"]
    if {$points < 1} {
        fail "[name grid_points] is 0 in $path, so no grid was struck"
    }
    set printed [llength [regexp -all -inline -line "^\\s*[name grid_point POINT {[0-9]+}]\\s*=" $text]]
    if {$printed != $points} {
        fail "[name grid_points] is $points in $path but $printed grid points are printed"
    }
    set keys {}
    for {set point 1} {$point <= $points} {incr point} {
        lappend keys [name grid_point POINT $point]
    }
    set values [figures $text $path $keys]
    lmap key $keys {
        set charge [dict get $values $key]
        if {$charge <= 0} {
            fail "$key is [format %g $charge] in $path, not a charge"
        }
        set charge
    }
}

# The page quotes one limit and one step count, so the searches of all runs
# at all corners must agree.
proc datasheet::same_search {searches} {
    set first [lindex $searches 0]
    foreach search [lrange $searches 1 end] {
        if {![agrees [dict get $search limit] [dict get $first limit] 1e-6]} {
            fail "[dict get $search limit_name] is [format %g [dict get $search limit]] in [dict get $search path]
                but [dict get $first limit_name] is [format %g [dict get $first limit]] in [dict get $first path],
                and the page quotes one search for all its runs"
        }
        if {[dict get $search halvings] != [dict get $first halvings]} {
            fail "[dict get $search halvings_name] is [dict get $search halvings] in [dict get $search path]
                but [dict get $first halvings_name] is [dict get $first halvings] in [dict get $first path],
                and the page quotes one search for all its runs"
        }
    }
    dict create limit [dict get $first limit] halvings [dict get $first halvings]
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
        window_from window_step window_points window_coarse} {name $key}]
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
    set coarse [count [dict get $values [name window_coarse]] "[name window_coarse] in $path"]
    if {$coarse < 1} {
        fail "[name window_coarse] is 0 in $path, so no strike time was struck first"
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
                lappend cases [list $net $value]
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
        from $from step $step points $points coarse $coarse cases $cases
}

# STRIKES ON EVERY NET
# The cases are found by their names, because the directions a net is
# pushed depend on the level it holds before the strike.
proc datasheet::nets_case_names {text} {
    set pattern [name nets_case NET {[a-z0-9]+} VALUE {[01]} LEVEL {[01]} DIRECTION {(?:up|down)} FALL {[0-9]+}]
    set found {}
    foreach {line key} [regexp -all -inline -line "^\\s*($pattern)(?=\\s|=|$)" $text] {
        if {$key ni $found} {
            lappend found $key
        }
    }
    return $found
}

# The key of the least charge in a dict of case and charge; the first printed
# where two are equal, as the bench keeps.
proc datasheet::least_case {charges what} {
    set least [pick::least [dict values $charges] $what]
    dict for {key charge} $charges {
        if {$charge == $least} {
            return $key
        }
    }
}

proc datasheet::fixed_strikes {run} {
    set path [shown [dict get $run path]]
    set text [dict get $run text]
    set values [dict get $run values]
    set pattern [name fixed_case CASE {[A-Za-z0-9_]+} NET {[a-z0-9]+}]
    set keys {}
    foreach {line key} [regexp -all -inline -line "^\\s*($pattern)(?=\\s|=|$)" $text] {
        if {$key ni $keys} {
            lappend keys $key
        }
    }
    set figures [figures $text $path $keys]
    set flips 0
    foreach key $keys {
        set flag [dict get $figures $key]
        if {$flag != 0 && $flag != 1} {
            fail "$key is [format %g $flag] in $path, not 0 or 1"
        }
        incr flips [expr {round($flag)}]
    }
    set runs [count [dict get $values [name fixed_runs]] "[name fixed_runs] in $path"]
    set printed_flips [count [dict get $values [name fixed_flips]] "[name fixed_flips] in $path"]
    if {$runs == 0} {
        fail "[name fixed_runs] is 0 in $path, so no fixed strike was run"
    }
    if {$runs != [llength $keys]} {
        fail "[name fixed_runs] is $runs in $path but [llength $keys] fixed strikes are printed"
    }
    if {$printed_flips != $flips} {
        fail "[name fixed_flips] is $printed_flips in $path but $flips fixed strikes flipped"
    }
    dict create flips $flips runs $runs
}

# Every case within the search, the least picked here and checked against
# the least, the case and the net that the bench printed. A case at the
# search limit may have flipped there or held, so the flipped cases are
# checked to be at least those below it.
proc datasheet::nets {run} {
    variable agreement
    set path [shown [dict get $run path]]
    set text [dict get $run text]
    set values [dict get $run values]
    set limit [dict get $run search limit]

    # cases
    set keys [nets_case_names $text]
    set printed [count [dict get $values [name nets_cases]] "[name nets_cases] in $path"]
    if {$printed == 0} {
        fail "[name nets_cases] is 0 in $path, so no net was struck"
    }
    if {$printed != [llength $keys]} {
        fail "[name nets_cases] is $printed in $path but [llength $keys] cases are printed"
    }
    set charges [figures $text $path $keys]
    set pattern [name nets_case NET {([a-z0-9]+)} VALUE {([01])} LEVEL {([01])} DIRECTION {(up|down)} FALL {([0-9]+)}]
    set cases [dict create]
    set below 0
    foreach key $keys {
        set charge [dict get $charges $key]
        if {$charge <= 0 || $charge > $limit * (1 + 1e-9)} {
            fail "$key is [format %g $charge] fC in $path, outside the search from 0 to [number::figure $limit] fC"
        }
        if {abs($charge - $limit) > 1e-9 * $limit} {
            incr below
        }
        regexp "^$pattern\$" $key -> net value level direction fall
        dict set cases $key [dict create net $net stored $value level $level direction $direction \
            fall [scan $fall %d] charge $charge]
    }
    set flipped [count [dict get $values [name nets_flipped]] "[name nets_flipped] in $path"]
    if {$flipped > $printed} {
        fail "[name nets_flipped] is $flipped in $path, more than [name nets_cases] ($printed)"
    }
    if {$below > $flipped} {
        fail "[name nets_flipped] is $flipped in $path but $below cases are below the search limit"
    }
    set undecided [count [dict get $values [name nets_undecided]] "[name nets_undecided] in $path"]

    # the case that the bench names
    set label [name nets_least_case]
    set lines [regexp -all -inline -line "^\\s*$label:.*\$" $text]
    if {![llength $lines]} {
        fail "no line '$label' in $path"
    }
    if {[llength $lines] > 1} {
        fail "the line '$label' is printed [llength $lines] times in $path"
    }
    set line [string trim [lindex $lines 0]]
    set named ""
    if {[regexp -nocase "^$label:\\s*(\\S+) stored (\[01\]) d (\[01\]) (up|down) fall (\[0-9\]+) ps\$" $line \
            -> net value level direction fall]} {
        set named [name nets_case NET $net VALUE $value LEVEL $level DIRECTION [string tolower $direction] FALL $fall]
    } elseif {![regexp "^$label:\\s*none\$" $line]} {
        fail "garbled line in $path: $line"
    }
    set least_on [regexp -all -inline -line "^\\s*[name nets_least_on NET {[a-z0-9]+}](?=\\s|=|$)" $text]
    set least_on [lsort -unique [lmap key $least_on {string trim $key}]]
    set printed_least [dict get $values [name nets_least]]

    if {$flipped == 0} {
        if {$named ne ""} {
            fail "'$label' names $named in $path, but [name nets_flipped] is 0"
        }
        if {[llength $least_on]} {
            fail "[lindex $least_on 0] is printed in $path, but [name nets_flipped] is 0"
        }
        if {![agrees $printed_least $limit $agreement]} {
            fail "[name nets_least] is [format %g $printed_least] in $path but no case flipped, so it must
                be the search limit ([format %g $limit])"
        }
        return [dict create least "" case {} cases $cases count $printed flipped 0 undecided $undecided]
    }

    if {$named eq ""} {
        fail "'$label' is none in $path, but [name nets_flipped] is $flipped"
    }
    if {![dict exists $cases $named]} {
        fail "'$label' names $named in $path, which is not printed"
    }
    set least [least_case [dict map {key entry} $cases {dict get $entry charge}] "nets cases in $path"]
    set least_charge [dict get $cases $least charge]
    set named_charge [dict get $cases $named charge]
    if {![agrees $named_charge $least_charge $agreement]} {
        fail "'$label' names $named ([format %g $named_charge] fC) in $path but the least case is $least
            ([format %g $least_charge] fC)"
    }
    if {![agrees $printed_least $least_charge $agreement]} {
        fail "[name nets_least] is [format %g $printed_least] in $path but the least case is [format %g $least_charge]"
    }
    set net [dict get $cases $named net]
    set on [name nets_least_on NET $net]
    foreach key $least_on {
        if {$key ne $on} {
            fail "$key is printed in $path, but the least case is on $net"
        }
    }
    set flag [dict get [figures $text $path [list $on]] $on]
    if {$flag != 1} {
        fail "$on is [format %g $flag] in $path, not 1"
    }
    dict create least $named_charge case [dict get $cases $named] cases $cases count $printed \
        flipped $flipped undecided $undecided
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
# A grid table, named only in messages. An entry "<" joins the cell on its
# left and "^" the cell above, so that a heading can span columns or rows,
# and an entry may break its lines with a newline.
proc datasheet::grid {name header body} {
    set rows [concat $header $body]
    set count [llength [lindex $rows 0]]
    set heads [llength $header]
    set last [expr {[llength $rows] - 1}]
    foreach row $rows {
        if {[llength $row] != $count} {
            fail "table $name has a row of [llength $row] entries, not $count"
        }
        foreach entry $row {
            if {[string trim $entry] eq ""} {
                fail "table $name would have a blank entry in the row [join $row { | }]"
            }
        }
    }

    # each cell, named by its top left place, and the place that ends it
    set cells {}
    foreach row $rows r [lsearch -all $rows *] {
        foreach entry $row c [lsearch -all $row *] {
            if {$entry eq "<" && $c > 0} {
                set owner($r,$c) $owner($r,[expr {$c - 1}])
            } elseif {$entry eq "^" && $r > 0 && $r != $heads} {
                set owner($r,$c) $owner([expr {$r - 1}],$c)
            } elseif {$entry in {< ^}} {
                fail "table $name joins an entry to nothing in the row [join $row { | }]"
            } else {
                set owner($r,$c) $r,$c
                set lines($r,$c) [split $entry \n]
                lappend cells $r,$c
            }
            set end($owner($r,$c)) $r,$c
        }
    }

    # sizes from the cells of one column or row first; a spanning cell then
    # shares what it lacks among its columns or rows
    for {set c 0} {$c < $count} {incr c} {
        set size(x,$c) 1
    }
    for {set r 0} {$r <= $last} {incr r} {
        set size(y,$r) 1
    }
    foreach pass {single spanning} {
        foreach cell $cells {
            lassign [split $cell ,] r c
            lassign [split $end($cell) ,] r_end c_end
            # headings are set in bold, so they get a character more
            set width [expr {[tcl::mathfunc::max {*}[lmap line $lines($cell) {string length $line}]] + ($r < $heads)}]
            foreach {axis from to need gap} [list x $c $c_end $width 3 y $r $r_end [llength $lines($cell)] 1] {
                if {($pass eq "single") != ($from == $to)} continue
                set room [expr {($to - $from) * $gap}]
                for {set index $from} {$index <= $to} {incr index} {
                    incr room $size($axis,$index)
                }
                set lack [expr {$need - $room}]
                for {set index $from} {$lack > 0} {incr index} {
                    set share [expr {($lack + $to - $index) / ($to - $index + 1)}]
                    incr size($axis,$index) $share
                    incr lack -$share
                }
            }
        }
    }

    # drawn on a canvas of characters, each cell as its own box
    set x(0) 0
    for {set c 0} {$c < $count} {incr c} {
        set x([expr {$c + 1}]) [expr {$x($c) + $size(x,$c) + 3}]
    }
    set y(0) 0
    for {set r 0} {$r <= $last} {incr r} {
        set y([expr {$r + 1}]) [expr {$y($r) + $size(y,$r) + 1}]
    }
    set canvas [lrepeat [expr {$y([expr {$last + 1}]) + 1}] [string repeat " " [expr {$x($count) + 1}]]]
    foreach phase {edges corners} {
        foreach cell $cells {
            lassign [split $cell ,] r c
            lassign [split $end($cell) ,] r_end c_end
            set left $x($c)
            set right $x([expr {$c_end + 1}])
            set top $y($r)
            set bottom $y([expr {$r_end + 1}])
            if {$phase eq "corners"} {
                # after every edge, so that no edge runs over a corner
                foreach line [list $top $bottom] {
                    foreach column [list $left $right] {
                        lset canvas $line [string replace [lindex $canvas $line] $column $column +]
                    }
                }
                continue
            }
            foreach line [list $top $bottom] {
                set mark [expr {$heads > 0 && $line == $y($heads) ? "=" : "-"}]
                lset canvas $line [string replace [lindex $canvas $line] $left+1 $right-1 \
                    [string repeat $mark [expr {$right - $left - 1}]]]
            }
            for {set line [expr {$top + 1}]} {$line < $bottom} {incr line} {
                foreach column [list $left $right] {
                    lset canvas $line [string replace [lindex $canvas $line] $column $column |]
                }
            }
            foreach text $lines($cell) line [lsearch -all $lines($cell) *] {
                set row [expr {$top + 1 + $line}]
                lset canvas $row [string replace [lindex $canvas $row] $left+2 [expr {$left + 1 + [string length $text]}] $text]
            }
        }
    }
    return "[join [lmap line $canvas {string trimright $line}] \n]\n"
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

# A field list, as name and text pairs.
proc datasheet::fields {items} {
    set lines {}
    foreach {field text} $items {
        set words [string trimright [paragraph ":$field: $text"]]
        lappend lines [join [split $words \n] "\n   "]
    }
    return "[join $lines \n]\n"
}

proc datasheet::corner_text {corner {supply 1}} {
    set text "[dict get $corner process], [format %g [dict get $corner temp]] C"
    if {$supply} {
        append text ", [format %g [dict get $corner vdd]] V"
    }
    return $text
}

proc datasheet::corner_named {name corner} {
    return "$name ([format %g [dict get $corner temp]] C, [format %g [dict get $corner vdd]] V)"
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

proc datasheet::bold {text} {
    return "**$text**"
}

# INPUTS
# A run must be at the corner signoff runs it at.
proc datasheet::at_corner {run conditions} {
    set corner [dict get $run corner]
    if {[dict get $corner process] ne [dict get $conditions process]
            || abs([dict get $corner temp] - [dict get $conditions temp]) > 1e-6
            || abs([dict get $corner vdd] - [dict get $conditions vdd]) > 1e-6} {
        fail "[shown [dict get $run path]] ran at [corner_text $corner], not at [corner_text $conditions]"
    }
}

# The leakage, the Liberty figures and the timing of a cell, each checked
# against its run.
proc datasheet::gather {cell facts settings} {
    variable signoff_corners
    variable hot_corner
    variable leakage_vdd
    variable library_prefix
    variable kit_prefix
    variable liberty_corner
    dict with settings {}
    set corners [dict keys $signoff_corners]

    set signoff [report $report_path $cell]
    set leakage_bench [dict get $facts leakage]
    set leakage_corners {}
    foreach corner $corners {
        # signoff names the run folder of a row read at a set supply after it
        set run [run_log $runs_path $leakage_bench ${corner}_vdd_$leakage_vdd leakage [leakage_names $facts]]
        at_corner $run [dict merge [dict get $signoff_corners $corner] [list vdd $leakage_vdd]]
        lappend leakage_corners $corner [dict get $run corner] [leakage [dict get $run values] [dict get $run path] $facts]
    }
    set hot_path [file join $hot_folder $leakage_bench.txt]
    lappend leakage_corners hot $hot_corner \
        [leakage [hot_file $hot_path [leakage_names $facts] leakage $hot_corner "hot-corner leakage"] $hot_path $facts]

    # the kit cell from its SPICE netlist and from its Liberty, per corner
    set netlist [dict create]
    set liberty [dict create]
    set kit_leakage [dict create]
    set missing_liberty {}
    foreach {corner conditions figures} $leakage_corners {
        dict set netlist $corner [netlist_leakage $hot_folder $leakage_bench $facts $conditions]
        set path [liberty_path $kit_folder $kit_prefix $conditions "kit Liberty"]
        if {$path eq ""} {
            if {$corner eq $liberty_corner} {
                fail "no kit Liberty at [corner_text $conditions] in $kit_folder"
            }
            lappend missing_liberty "[dict get $conditions process] at [format %g [dict get $conditions temp]] C"
            continue
        }
        dict set liberty $corner [liberty $path [dict get $facts kit] $conditions "kit Liberty"]
        dict set kit_leakage $corner [liberty_leakage [dict get $liberty $corner] $facts]
    }

    # our Liberty at each corner that signoff runs, beside the kit's
    set kit_liberty [dict get $liberty $liberty_corner]
    set ours [dict create]
    foreach corner $corners {
        set conditions [dict get $signoff_corners $corner]
        set path [liberty_path $library_folder $library_prefix $conditions "Liberty"]
        if {$path eq ""} {
            fail "no Liberty of ours at [corner_text $conditions] in $library_folder"
        }
        set library [liberty $path $cell $conditions "Liberty"]
        same_thresholds $library $kit_liberty
        set pins [pins $library $facts]
        if {[dict size $ours]} {
            set first [lindex $corners 0]
            dict for {pin entry} $pins {
                set direction [dict get $ours $first pins $pin direction]
                if {[dict get $entry direction] ne $direction} {
                    fail "pin $pin is an [dict get $entry direction] in [shown $path] but an $direction at $first"
                }
            }
        }
        dict set ours $corner [dict create conditions $conditions liberty $library pins $pins \
            timing [timing $library $facts 0]]
    }

    set data [dict create facts $facts signoff $signoff leakage_corners $leakage_corners netlist $netlist \
        liberty $liberty kit_leakage $kit_leakage missing_liberty $missing_liberty ours $ours \
        kit_pins [kit_pins $kit_liberty [dict get $ours [lindex $corners 0] pins]] \
        kit_timing [timing $kit_liberty $facts 1]]
    if {[dict exists $facts strike]} {
        set data [dict merge $data [strikes $cell $facts $settings]]
    }
    dict set data title [commit_title]
}

# The critical charges, the strikes at the test charge and the strike window
# of a storage cell, and the pair separation of its layout.
proc datasheet::strikes {cell facts settings} {
    variable references
    variable signoff_corners
    variable test_factor
    variable agreement
    dict with settings {}
    set corners [dict keys $signoff_corners]
    set reference [dict get $facts reference]
    set reference_facts [dict get $references $reference]
    set strike_bench [dict get $facts strike]
    set search_bench [dict get $facts search]
    set reference_bench [dict get $reference_facts strike]
    set windowed [dict exists $facts window]
    set every_net [dict exists $facts nets]

    set strike_runs [dict create]
    set search_runs [dict create]
    set reference_runs [dict create]
    set window_runs [dict create]
    set nets_runs [dict create]
    set searches {}
    set nets_searches {}
    foreach corner $corners {
        set conditions [dict get $signoff_corners $corner]
        set run [run_log $runs_path $reference_bench $corner strike [list [name least_charge] [name least_flipped] \
            [name search_limit] [name search_halvings]]]
        at_corner $run $conditions
        dict set run search [run_search $run search_limit search_halvings]
        lappend searches [dict get $run search]
        dict set run strike [cases $run [dict get $reference_facts nodes]]
        dict set reference_runs $corner $run

        set run [run_log $runs_path $strike_bench $corner strike [concat [list [name reference_charge] \
            [name test_charge] [name test_flips] [name pair_flips] [name reference_search_limit] \
            [name reference_search_halvings]] [glitch_names [dict get $facts nodes]]]]
        at_corner $run $conditions
        lappend searches [run_search $run reference_search_limit reference_search_halvings]
        dict set run glitch [glitch $run [dict get $facts nodes]]
        set path [shown [dict get $run path]]
        foreach key {test_flips pair_flips} {
            dict set run $key [count [dict get $run values [name $key]] "[name $key] in $path"]
        }
        dict set strike_runs $corner $run

        set run [run_log $runs_path $search_bench $corner strike [lmap key {least_charge least_flipped
            grid_flips search_limit search_halvings grid_points} {name $key}]]
        at_corner $run $conditions
        dict set run search [run_search $run search_limit search_halvings]
        lappend searches [dict get $run search]
        dict set run grid [grid_charges $run]
        dict set run strike [cases $run [dict get $facts nodes]]
        set path [shown [dict get $run path]]
        dict set run grid_flips [count [dict get $run values [name grid_flips]] "[name grid_flips] in $path"]
        dict set search_runs $corner $run

        if {$windowed} {
            set window_nets [dict get $facts window_nets]
            set run [run_log $runs_path [dict get $facts window] $corner strike [concat [list [name reference_charge] \
                [name test_charge] [name reference_search_limit] [name reference_search_halvings]] \
                [window_names $window_nets]]]
            at_corner $run $conditions
            lappend searches [run_search $run reference_search_limit reference_search_halvings]
            dict set run window [window $run $window_nets]
            dict set window_runs $corner $run
        }

        if {$every_net} {
            set run [run_log $runs_path [dict get $facts nets] $corner strike [lmap key {nets_least nets_cases
                nets_flipped nets_search_limit nets_halvings nets_undecided fixed_flips fixed_runs} {name $key}]]
            at_corner $run $conditions
            dict set run search [run_search $run nets_search_limit nets_halvings]
            lappend nets_searches [dict get $run search]
            dict set run nets [nets $run]
            dict set run fixed [fixed_strikes $run]
            dict set nets_runs $corner $run
        }
    }

    # One search and one grid serve every run, so the page names them once.
    set search [same_search $searches]
    set nets_search {}
    if {$every_net} {
        set nets_search [same_search $nets_searches]
    }
    set first_run [dict get $search_runs [lindex $corners 0]]
    set grid [dict get $first_run grid]
    foreach corner $corners {
        set run [dict get $search_runs $corner]
        set points [dict get $run grid]
        if {[llength $points] != [llength $grid]} {
            fail "[name grid_points] is [llength $points] in [shown [dict get $run path]]
                but [llength $grid] in [shown [dict get $first_run path]], and the page quotes one grid"
        }
        set point 0
        foreach charge $points first $grid {
            incr point
            if {![agrees $charge $first 1e-6]} {
                set key [name grid_point POINT $point]
                fail "$key is [format %g $charge] in [shown [dict get $run path]]
                    but [format %g $first] in [shown [dict get $first_run path]], and the page quotes one grid"
            }
        }
    }
    dict set search grid $grid

    # The DICE and window decks bisect the reference again and strike at ten
    # times its least; that least must agree with the reference's own bench to
    # within one bisection step.
    set search_limit [dict get $search limit]
    set step [expr {$search_limit / 2 ** [dict get $search halvings]}]
    foreach corner $corners {
        set run [dict get $reference_runs $corner]
        set path [shown [dict get $run path]]
        if {[least [dict get $run strike cases]] eq ""} {
            fail "$reference did not flip up to [number::figure $search_limit] fC in $path, so there is no test charge"
        }
        dict set reference_runs $corner least [bench_least $run]
        dict set search_runs $corner least [bench_least [dict get $search_runs $corner]]

        set decks [list [dict get $strike_runs $corner]]
        if {$windowed} {
            lappend decks [dict get $window_runs $corner]
        }
        foreach run $decks {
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
    if {$windowed} {
        set first [dict get $window_runs [lindex $corners 0] window]
        foreach corner $corners {
            set window [dict get $window_runs $corner window]
            foreach key {from step points coarse} {
                if {abs([dict get $window $key] - [dict get $first $key]) > 1e-6 * abs([dict get $first step])} {
                    fail "the strike times in [shown [dict get $window_runs $corner path]] are not those of
                        [shown [dict get $window_runs [lindex $corners 0] path]]"
                }
            }
        }
    }

    dict create reference $reference reference_facts $reference_facts strike_runs $strike_runs \
        search_runs $search_runs reference_runs $reference_runs window_runs $window_runs search $search \
        nets_runs $nets_runs nets_search $nets_search separation [separation $python $tool $gds_path $cell]
}

# PAGE
proc datasheet::page {cell settings} {
    variable cells
    variable kit_prefix
    if {![dict exists $cells $cell]} {
        fail "no facts for cell $cell; cells known: [join [dict keys $cells] {, }]"
    }
    set facts [dict get $cells $cell]
    set data [gather $cell $facts $settings]
    set kit_short [string range [dict get $facts kit] [string length $kit_prefix] end]

    set out {}
    lappend out ".. Written by [join [concat tclsh doc/datasheet.tcl [dict get $settings arguments]]]"
    lappend out "   from the runs named in its last lines. Change the generator or its inputs, not this page."
    lappend out ""
    lappend out [heading "$cell datasheet" =]
    lappend out [header_section $cell $kit_short $data]
    lappend out [timing_section $cell $kit_short $data]
    lappend out [leakage_section $cell $kit_short $data]
    if {[dict exists $data strike_runs]} {
        lappend out [charge_section $cell $data]
    }
    lappend out [runs_line $cell $data $settings]
    return "[string trimright [join $out \n]]\n"
}

proc datasheet::header_section {cell kit_short data} {
    variable liberty_corner
    set facts [dict get $data facts]
    set area [dict get $data signoff area]
    set kit_area [liberty_area [dict get $data liberty $liberty_corner]]
    set out [list [paragraph "$cell is a [dict get $facts function]. [dict get $facts summary]"]]
    set items [list Area "[number::figure $area] um2 as drawn, [number::figure [expr {$area / $kit_area}]] times $kit_short
        ([number::figure $kit_area] um2 in the kit's Liberty)"]
    if {[dict exists $data separation]} {
        lappend items "Pair separation" "[number::figure [dict get $data separation]] um, the least distance
            between the drains of two nodes that can upset the cell together"
    }
    lappend out [fields $items]
    set ours [dict get $data ours]
    set corners [dict keys $ours]
    set header [list Pin Direction Function "Capacitance\nat [lindex $corners 0] (fF)" \
        {*}[lmap corner [lrange $corners 1 end] {string cat "Capacitance\nat " $corner " (fF)"}] \
        "$kit_short at\n$liberty_corner (fF)"]
    set rows {}
    dict for {pin text} [dict get $facts pins] {
        set row [list $pin [dict get $ours [lindex $corners 0] pins $pin direction] $text]
        if {[dict exists $data kit_pins $pin]} {
            foreach corner $corners {
                lappend row [number::figure [dict get $ours $corner pins $pin capacitance]]
            }
            set kit [dict get $data kit_pins $pin]
            if {$kit ne "none"} {
                set kit [number::figure $kit]
            }
            lappend row $kit
        } else {
            lappend row {*}[lrepeat [expr {[llength $corners] + 1}] n/a]
        }
        lappend rows $row
    }
    lappend out [grid Pins [list $header] $rows]
    join $out \n
}

proc datasheet::timing_section {cell kit_short data} {
    variable slew
    variable load
    variable liberty_corner
    set facts [dict get $data facts]
    set ours [dict get $data ours]
    set kit [dict get $data kit_timing]

    set header [list [list Figure {*}[lmap corner [dict keys $ours] {string cat "$cell, " $corner}] "$kit_short, $liberty_corner"]]
    set our_exact 1
    set kit_exact 1
    set pairs 0
    set rows {}
    dict for {figure arc} [dict get $facts timing] {
        if {[dict get $arc kind] eq "constraint" && [llength [dict get $arc tables]] > 1} {
            set pairs 1
        }
        set row [list $figure]
        dict for {corner entry} $ours {
            lassign [dict get $entry timing $figure] value exact
            lappend row [number::figure $value]
            set our_exact [expr {$our_exact && $exact}]
        }
        if {[dict get $kit $figure] eq "none"} {
            lappend row none
        } else {
            lassign [dict get $kit $figure] value exact
            lappend row [number::figure $value]
            set kit_exact [expr {$kit_exact && $exact}]
        }
        lappend rows $row
    }

    set corners [lmap {corner entry} $ours {corner_named $corner [dict get $entry conditions]}]
    set method [dict create 1 "are table entries" 0 "are interpolated linearly in each index"]
    set text "From our Liberty at [join_words $corners] and the kit's at $liberty_corner, at a slew
        of [format %g $slew] ns on every pin and a load of [format %g [expr {$load * 1e3}]] fF. The
        figures of $kit_short [dict get $method $kit_exact], and those of $cell [dict get $method $our_exact]."
    if {$pairs} {
        append text " A constraint gives the worse of the two data edges."
    }
    join [list [heading Timing -] [paragraph $text] [grid Timing $header $rows]] \n
}

proc datasheet::leakage_section {cell kit_short data} {
    variable leakage_vdd
    set facts [dict get $data facts]
    set corners [dict get $data leakage_corners]
    set liberty_corners [dict keys [dict get $data kit_leakage]]
    set names [lmap {corner conditions figures} $corners {dict get $conditions process}]

    # each column is one source at one corner, its worst state in bold
    set columns {}
    foreach {corner conditions figures} $corners {
        lappend columns [list [dict get $conditions process] [dict get $figures ours] [dict get $figures ours_worst]]
    }
    foreach {corner conditions figures} $corners {
        lappend columns [list [dict get $conditions process] [dict get $figures kit] [dict get $figures kit_worst]]
    }
    foreach {corner conditions figures} $corners {
        set netlist [dict get $data netlist $corner]
        lappend columns [list [dict get $conditions process] [dict get $netlist states] [dict get $netlist worst]]
    }
    foreach {corner conditions figures} $corners {
        if {[dict exists $data kit_leakage $corner]} {
            set liberty [dict get $data kit_leakage $corner]
            lappend columns [list [dict get $conditions process] [dict get $liberty states] [dict get $liberty worst]]
        }
    }

    set keys [dict get $facts columns]
    set spread [lrepeat [expr {[llength $names] - 1}] <]
    set header [list [list {*}$keys $cell {*}$spread "$kit_short extracted" {*}$spread \
        "$kit_short netlist" {*}$spread "$kit_short Liberty" {*}[lrepeat [expr {[llength $liberty_corners] - 1}] <]]]
    lappend header [concat [lrepeat [llength $keys] ^] [lmap column $columns {lindex $column 0}]]
    set rows {}
    dict for {state row} [dict get $facts states] {
        set entry [lrange $row 0 end-1]
        foreach column $columns {
            lassign $column process states worst
            set value [dict get $states $state]
            set shown [number::figure $value]
            if {$value == $worst} {
                set shown [bold $shown]
            }
            lappend entry $shown
        }
        lappend rows $entry
    }
    set entry [list Ratio {*}[lrepeat [expr {[llength $keys] - 1}] <]]
    foreach {corner conditions figures} $corners {
        lappend entry [number::figure [dict get $figures ratio]]
    }
    lappend entry "worst state over ${kit_short}'s, extracted" \
        {*}[lrepeat [expr {[llength $columns] - [llength $names] - 1}] <]
    lappend rows $entry

    set corner_names [lmap {corner conditions figures} $corners {
        string cat [dict get $conditions process] " at " [format %g [dict get $conditions temp]] " C"
    }]
    set text "Drawn from the supplies [dict get $facts hold] at
        [format %g $leakage_vdd] V, with [join_words $corner_names], in the deck [dict get $facts leakage]
        beside $kit_short extracted from the kit's layout and from its SPICE netlist."
    if {[llength [dict get $data missing_liberty]]} {
        append text " The kit's Liberty has no corner of the same process, temperature and supply
            for [join_words [dict get $data missing_liberty]]."
    }
    append text " Bold marks the worst state of each column."
    join [list [heading "Hold leakage (pW)" -] [paragraph $text] [grid "Hold leakage (pW)" $header $rows]] \n
}

proc datasheet::charge_section {cell data} {
    variable signoff_corners
    variable test_factor
    set facts [dict get $data facts]
    set reference [dict get $data reference]
    set strike_runs [dict get $data strike_runs]
    set search_runs [dict get $data search_runs]
    set reference_runs [dict get $data reference_runs]
    set window_runs [dict get $data window_runs]
    set corners [dict keys $signoff_corners]
    set search_limit [dict get $data search limit]
    set grid [lmap charge [dict get $data search grid] {format %g $charge}]

    # critical charge per case
    set methods {}
    foreach runs [list $search_runs $reference_runs] {
        foreach corner $corners {
            lappend methods [dict get $runs $corner strike method]
        }
    }
    set limit_text "[number::figure $search_limit] fC"
    set text "One storage node is struck while the cell holds, at [join_words $corners], and the
        least charge that flips the bit is found by bisection from 0 to $limit_text in
        [dict get $data search halvings] steps, in $cell only for a case that flips at $limit_text and
        after strikes at [join_words $grid] fC."
    # Where every bench flags each case the page is silent on how a case was
    # decided; it says so only where a charge at the search limit stands in.
    set flag [name case_flipped NODE NODE VALUE VALUE]
    set held " Whether a case held at every charge is decided by"
    switch -- [lsort -unique $methods] {
        flag {}
        limit {
            append text "$held a charge printed at the search limit, because the benches print no
                flag for each case."
        }
        default {
            append text "$held the bench's flag for each case ($flag) where there is one and by a
                charge printed at the search limit elsewhere."
        }
    }
    set grid_flipped {}
    foreach corner $corners {
        set flips [dict get $search_runs $corner grid_flips]
        if {$flips} {
            lappend grid_flipped "$flips at [dict get $search_runs $corner corner process]"
        }
    }
    if {[llength $grid_flipped]} {
        append text " The grid found flips ([join_words $grid_flipped]), so there a case that never
            flipped in the bisection is shown as [charge_text {} $search_limit 0]."
    }

    set header [list [list Node Stored {*}[lmap corner $corners {string cat "$cell, " $corner}] \
        {*}[lmap corner $corners {string cat "$reference, " $corner}]]]
    set reference_nodes [dict get $data reference_facts nodes]
    set nodes [dict get $facts nodes]
    foreach node $reference_nodes {
        if {$node ni $nodes} {
            lappend nodes $node
        }
    }
    set rows {}
    foreach node $nodes {
        foreach value {0 1} {
            set entry [list $node $value]
            foreach runs [list $search_runs $reference_runs] {
                foreach corner $corners {
                    set cases [dict get $runs $corner strike cases]
                    if {[dict exists $cases $node]} {
                        lappend entry [charge_text [dict get $cases $node $value] $search_limit [grid_clean $runs $corner]]
                    } else {
                        lappend entry n/a
                    }
                }
            }
            lappend rows $entry
        }
    }
    set entry [list least either]
    foreach runs [list $search_runs $reference_runs] {
        foreach corner $corners {
            lappend entry [charge_text [least [dict get $runs $corner strike cases]] $search_limit \
                [grid_clean $runs $corner]]
        }
    }
    lappend rows $entry
    set out [list [heading "Critical charge (fC)" -] [paragraph $text]]
    if {[dict exists $facts drivers]} {
        lappend out [paragraph [dict get $facts drivers]]
    }
    lappend out [grid "Critical charge (fC)" $header $rows]

    # the test charge, the Q glitch and the strike window
    set text "At the test charge, $test_factor times the least of $reference, signoff requires no flip
        from one node and a flip of every pair of nodes that can upset the cell. The Q glitch is the
        time that Q (from [dict get $facts output]) spends past mid-rail on the wrong side after a
        single-node strike, the worse of both stored values (no limit)."
    set nodes [dict get $facts nodes]
    set header [list Corner "Test charge\n(fC)" "Single-node\nflips" "Pair\nflips" "Grid\nflips" \
        "Q glitch at\n[join $nodes {, }] (ps)" "Q glitch,\nworst (ps)"]
    set rows {}
    foreach corner $corners {
        set run [dict get $strike_runs $corner]
        lappend rows [list $corner [number::figure [dict get $run values [name test_charge]]] [dict get $run test_flips] \
            [dict get $run pair_flips] [dict get $search_runs $corner grid_flips] \
            [join [lmap node $nodes {number::figure [dict get $run glitch $node]}] {, }] [number::figure [dict get $run glitch worst]]]
    }

    if {[dict size $window_runs]} {
        lassign [dict get $facts window_edge] clock edge
        set window [dict get $window_runs [lindex $corners 0] window]
        set from [dict get $window from]
        set step [dict get $window step]
        set coarse [dict get $window coarse]
        set end [expr {$from + ([dict get $window points] - 1) * $step}]
        set spacing [picoseconds [expr {$coarse * $step}]]
        append text " The deck [dict get $facts window] strikes [join_words [dict get $facts window_nets]] every
            $spacing ps from [time_text $from] to [time_text $end] the 50 % point of $clock's $edge"
        if {$coarse > 1} {
            append text ", then every [picoseconds $step] ps within [picoseconds [expr {($coarse - 1) * $step}]] ps
                of an upset"
        }
        append text ", and the window spans the strike times after which the cell did not hold."
        if {$coarse > 1} {
            append text " A window under $spacing ps can go unseen."
        }
        set upset_cases {}
        foreach corner $corners {
            foreach item [dict get $window_runs $corner window cases] {
                if {$item ni $upset_cases} {
                    lappend upset_cases $item
                }
            }
        }
        if {[llength $upset_cases]} {
            append text " Upsets came from [upset_text $upset_cases]."
        }
        append text " The other figures hold outside this window, with a clean $clock."

        lappend header "Window\n(ps)" "Latest\nupset (ps)" "Upset\nstrikes"
        set windowed {}
        foreach corner $corners row $rows {
            set window [dict get $window_runs $corner window]
            set window_test [number::figure [dict get $window_runs $corner values [name test_charge]]]
            if {[lindex $row 1] ne $window_test} {
                lset row 1 "[lindex $row 1], window deck $window_test"
            }
            set latest [dict get $window latest]
            if {$latest eq ""} {
                set latest "no upset"
            } else {
                set latest [picoseconds $latest]
            }
            lappend row [picoseconds [dict get $window width]] $latest [dict get $window upsets]
            lappend windowed $row
        }
        set rows $windowed
    }
    lappend out [paragraph $text] [grid "Strikes at the test charge" [list $header] $rows]
    if {[dict size [dict get $data nets_runs]]} {
        lappend out [nets_section $cell $data]
    }
    join $out \n
}

proc datasheet::nets_section {cell data} {
    variable signoff_corners
    set facts [dict get $data facts]
    set runs [dict get $data nets_runs]
    set search [dict get $data nets_search]
    set limit [dict get $search limit]

    set nets {}
    set falls {}
    foreach corner [dict keys $signoff_corners] {
        dict for {key entry} [dict get $runs $corner nets cases] {
            if {[dict get $entry net] ni $nets} {
                lappend nets [dict get $entry net]
            }
            if {[dict get $entry fall] ni $falls} {
                lappend falls [dict get $entry fall]
            }
        }
    }
    set text "The deck [dict get $facts nets] strikes [join_words $nets] while the cell holds, with
        falls of [join_words [lsort -integer $falls]] ps, up to [number::figure $limit] fC with
        [dict get $search halvings] halvings. The fixed strikes are those that upset the first $cell."
    set undecided {}
    foreach corner [dict keys $signoff_corners] {
        set count [dict get $runs $corner nets undecided]
        if {$count} {
            lappend undecided "$count at $corner"
        }
    }
    if {[llength $undecided]} {
        append text " Undecided runs count as upsets ([join_words $undecided])."
    }

    set header [list Corner "Least charge (fC)" Net Stored D Pushed "Fall (ps)" "Cases flipped" "Fixed strikes that upset"]
    set rows {}
    foreach corner [dict keys $signoff_corners] {
        set result [dict get $runs $corner nets]
        set fixed [dict get $runs $corner fixed]
        set row [list $corner]
        if {[dict get $result least] eq ""} {
            lappend row "no flip up to [number::figure $limit] fC" < < < < <
        } else {
            set case [dict get $result case]
            lappend row [number::figure [dict get $result least]] [dict get $case net] [dict get $case stored] \
                [dict get $case level] [dict get $case direction] [dict get $case fall]
        }
        lappend row "[dict get $result flipped] of [dict get $result count]" \
            "[dict get $fixed flips] of [dict get $fixed runs]"
        lappend rows $row
    }
    join [list [paragraph $text] [grid "Strikes on every net" [list $header] $rows]] \n
}

# Upsetting nets grouped by the value stored, as "n1 and db1 with 0 stored".
proc datasheet::upset_text {cases} {
    set groups {}
    foreach value {0 1} {
        set nets [lmap item $cases {
            if {[lindex $item 1] != $value} continue
            lindex $item 0
        }]
        if {[llength $nets]} {
            lappend groups "[join_words $nets] with $value stored"
        }
    }
    join_words $groups
}

proc datasheet::grid_clean {runs corner} {
    expr {![dict exists $runs $corner grid_flips] || [dict get $runs $corner grid_flips] == 0}
}

proc datasheet::runs_line {cell data settings} {
    variable signoff_config
    variable liberty_corner
    variable hot_corner
    set runs [list "``signoff run $signoff_config`` (signoff [dict get $data signoff version],
        [dict get $data signoff verdict])" "``make leakage-hot`` ([dict get $hot_corner process] and the kit's netlist)"]
    if {[dict exists $data separation]} {
        set python [dict get $settings python]
        set python_shown [expr {$python eq [default_python] ? {$PYTHON_EXE} : $python}]
        lappend runs "``$python_shown [shown [dict get $settings tool]] [shown [dict get $settings gds_path]] $cell``"
    }
    set files [lmap {corner entry} [dict get $data ours] {dict get $entry liberty file}]
    lappend files "the kit's [dict get $data liberty $liberty_corner file]"
    paragraph "Runs: [join $runs {, }] and the Liberty files [join_words $files], at the commit
        \"[dict get $data title]\"."
}

# COMMAND LINE
proc datasheet::default_python {} {
    if {[info exists ::env(PYTHON_EXE)]} {
        return $::env(PYTHON_EXE)
    }
    return ""
}

proc datasheet::usage {} {
    fail "usage: tclsh doc/datasheet.tcl ?-check? ?-report FILE? ?-runs DIR? ?-hot DIR? ?-lib DIR? ?-kit DIR? ?-gds DIR? ?-python EXE? ?-tool SCRIPT? CELL ?OUTPUT?"
}

# A page against the one a run gives, in words, less the commit that ends
# the page, so a committed page whose figures a run no longer gives is found.
proc datasheet::same_figures {committed run} {
    foreach name {committed run} {
        set words [string trim [regsub -all {\s+} [set $name] " "]]
        set $name [regsub {at the commit ".*"\.$} $words ""]
    }
    expr {$committed eq $run}
}

proc datasheet::main {arguments} {
    variable root
    set options [dict create \
        -report [file join $root build signoff purlin report.json] \
        -runs [file join $root build signoff purlin spec] \
        -hot [file join $root build leakage_hot] \
        -lib [file join $root lib] \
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
        library_folder [dict get $options -lib] \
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
