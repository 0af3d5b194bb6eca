namespace eval groups {}

# Every job is a dict: name, folder, deck (text) and reader, a command that
# takes the job's log text and its folder and returns its results.

proc groups::control {lines} {
    concat [list .control "set num_threads=1" "set filetype=ascii"] $lines [list "echo \"@char done\"" .endc .end]
}

# A deck of the cell with its sources and loads, running the given control lines.
proc groups::deck_text {title cell netlist corner lines} {
    set circuit [deck::circuit $cell [deck::ports $netlist $cell] [dict get $corner vdd]]
    join [concat [deck::header $title $netlist $corner] $circuit [control $lines]] \n
}

# Every run ends half a maximum step past the last time it is read at. ngspice
# ends a run only within 100 ulps of its stop time, and a stop time on the grid
# of maximum steps can leave a last step of a few hundred ulps, which it aborts
# as too small.
proc groups::tran {stop} {
    return "tran [deck::ns $::tran_step] [deck::ns [expr {$stop + $::tran_max / 2}]] 0 [deck::ns $::tran_max]"
}

proc groups::supply_energy {cell fields vdd window} {
    set energy 0.0
    foreach {pin kind} [cell::supplies $cell] {
        set name [string tolower $pin]
        set volts [expr {$kind eq "power" ? $vdd : 0.0}]
        set charge [dict get $fields charge_$name]
        set quiet [dict get $fields quiet_$name]
        set energy [expr {$energy - $volts * ($charge - $quiet * $window * 1e-9)}]
    }
    return $energy
}

# Alters that set every input's waveform; moving pins get extra points.
proc groups::alters {cell waves vdd {tails {}}} {
    set lines {}
    dict for {pin wave} $waves {
        set tail [expr {[dict exists $tails $pin] ? [dict get $tails $pin] : {}}]
        lappend lines [deck::alter $pin [deck::pwl $wave $vdd $tail]]
    }
    return $lines
}

# DELAY, SLEW AND OUTPUT ENERGY OF ONE ARC
proc groups::delay {cell corner arc netlist folder} {
    set vdd [dict get $corner vdd]
    set from [dict get $arc from]
    set to [dict get $arc to]
    set lines {}
    foreach edge {rise fall} {
        set sequence [dict get $arc -$edge]
        set moved [deck::moved $sequence]
        if {[llength $moved] != 2 || [lindex $moved 0] ne $from} {
            error "$cell $from->$to $edge: the last vector must move $from alone"
        }
        set in_edge [deck::edge_word [lindex $moved 1]]
        set t_edge [expr {([llength $sequence] - 1) * $::step}]
        foreach slew $::slews i [lsearch -all $::slews *] {
            set waves [deck::waves $cell $sequence $slew]
            set stop [expr {$t_edge + [deck::ramp $slew] + $::settle}]
            foreach load $::loads j [lsearch -all $::loads *] {
                lappend lines "* $from $to $edge slew $slew load $load"
                lappend lines {*}[alters $cell $waves $vdd]
                lappend lines "alter cload_$to = [format %g [expr {$load * 1e-12}]]"
                lappend lines [tran $stop]
                set td "td=[deck::ns $t_edge]"
                lappend lines "meas tran delay trig v($from) val=[expr {$vdd / 2}] $in_edge=1 $td targ v($to) val=[expr {$vdd / 2}] $edge=1 $td"
                if {$edge eq "rise"} {
                    set first $::slew_low
                    set second $::slew_high
                } else {
                    set first $::slew_high
                    set second $::slew_low
                }
                lappend lines "meas tran slew trig v($to) val=[format %g [expr {$first * $vdd}]] $edge=1 $td targ v($to) val=[format %g [expr {$second * $vdd}]] $edge=1 $td"
                lassign [deck::supply_measures $cell $t_edge $stop] measures fields
                lappend lines {*}$measures
                lappend lines "echo \"@char $edge.$i.$j delay=\$&delay slew=\$&slew [join $fields]\""
                lappend lines "destroy all"
            }
        }
    }
    set title "$cell [dict get $corner name] delay $from $to, written by char/char.tcl"
    set text [deck_text $title $cell $netlist $corner $lines]
    dict create name delay.$from.$to folder $folder deck $text \
        reader [list groups::read_delay $cell $corner $arc]
}

proc groups::read_delay {cell corner arc text folder} {
    set records [ngspice::records $text]
    set vdd [dict get $corner vdd]
    set results [dict create]
    foreach edge {rise fall} {
        foreach slew $::slews i [lsearch -all $::slews *] {
            set window [expr {[deck::ramp $slew] + $::settle}]
            foreach load $::loads j [lsearch -all $::loads *] {
                set fields [ngspice::record $records $edge.$i.$j]
                set delay [expr {[dict get $fields delay] * 1e9}]
                set slew_out [expr {[dict get $fields slew] * 1e9}]
                if {$delay <= 0 || $slew_out <= 0} {
                    error "$cell [dict get $arc from]->[dict get $arc to] $edge ($i, $j): delay $delay ns, slew $slew_out ns"
                }
                # Energy past the load's half CV2, as the kit's tables give it
                set energy [expr {[supply_energy $cell $fields $vdd $window] * 1e12 - 0.5 * $load * $vdd * $vdd}]
                dict set results $edge delay $i $j $delay
                dict set results $edge slew $i $j $slew_out
                dict set results $edge energy $i $j $energy
            }
        }
    }
    return $results
}

# CONSTRAINT PROBES
# One probe writes the prefix, moves the constrained and related pins with the
# value (ns) in the vector 'value' between them, and prints its verdict.
proc groups::probe {cell corner setup key step {role search}} {
    dict with setup {}
    set vdd [dict get $corner vdd]
    set lines [list "set value_text = \"\$&value\""]
    set tails [dict create]
    switch -- $kind {
        setup {lappend lines "let t_moving = [deck::ns $anchor] - value * 1e-9"}
        hold - pulse {lappend lines "let t_moving = [deck::ns $anchor] + value * 1e-9"}
    }
    lappend lines "let m0 = t_moving - [deck::ns [expr {$moving_ramp / 2}]]" \
        "let m1 = t_moving + [deck::ns [expr {$moving_ramp / 2}]]" \
        "set m0_text = \"\$&m0\"" "set m1_text = \"\$&m1\""
    set fixed0 [deck::ns [expr {$anchor - $fixed_ramp / 2}]]
    set fixed1 [deck::ns [expr {$anchor + $fixed_ramp / 2}]]
    set moving_before [expr {$moving_from ? $vdd : 0}]
    set moving_after [expr {$moving_from ? 0 : $vdd}]
    # The moving pin's last corner, at the stop time, is a breakpoint that
    # gives every probe the same last steps. Without it a setup probe of
    # dice_lat_1 at ss (0.989966 ns) ended its steps 2.5e-23 s short of the
    # run's end and aborted there as a timestep too small.
    set end [deck::ns $stop]
    if {$kind eq "pulse"} {
        dict set tails $pin [list $fixed0 $moving_before $fixed1 $moving_after \$m0_text $moving_after \$m1_text $moving_before \
            $end $moving_before]
    } else {
        set fixed_before [expr {$fixed_from ? $vdd : 0}]
        set fixed_after [expr {$fixed_from ? 0 : $vdd}]
        dict set tails $related [list $fixed0 $fixed_before $fixed1 $fixed_after]
        dict set tails $pin [list \$m0_text $moving_before \$m1_text $moving_after $end $moving_after]
    }
    lappend lines {*}[alters $cell $waves $vdd $tails]
    lappend lines "alter cload_$output = [format %g [expr {[lindex $::loads 0] * 1e-12}]]"
    lappend lines [tran $stop]
    # Verdicts are taken on the printed figures, so the characteriser can
    # judge every probe again and reach the same verdict.
    lappend lines "let final = v($output)\[length(time) - 1\]" "set final_text = \"\$&final\""
    set expect_volts [expr {$expect ? $vdd : 0}]
    set tolerance [expr {$::rail_tolerance * $vdd}]
    set head "@char $key step=$step value=\$value_text final=\$final_text expect=$expect_volts"
    lappend lines "set pass = 0"
    if {$kind eq "hold"} {
        set from_time [deck::ns $settled]
        if {$expect} {
            lappend lines "meas tran extreme min v($output) from=$from_time to=[deck::ns $stop]" \
                "let glitch = $vdd - extreme"
        } else {
            lappend lines "meas tran extreme max v($output) from=$from_time to=[deck::ns $stop]" \
                "let glitch = extreme"
        }
        lappend lines "set glitch_text = \"\$&glitch\"" \
            "if abs(\$final_text - $expect_volts) le $tolerance" \
            "  if \$glitch_text lt $tolerance" "    set pass = 1" "  end" "end" \
            "echo \"$head glitch=\$glitch_text pass=\$pass\""
    } else {
        set trigger [expr {$kind eq "pulse" ? $fixed0 : "\$m0_text"}]
        set trigger_edge [deck::edge_word [expr {!$moving_from}]]
        set out_edge [deck::edge_word $expect]
        lappend lines "if abs(\$final_text - $expect_volts) le $tolerance" \
            "  meas tran delay trig v($pin) val=[expr {$vdd / 2}] $trigger_edge=1 td=$trigger targ v($output) val=[expr {$vdd / 2}] $out_edge=1 td=$trigger" \
            "  set delay_text = \"\$&delay\""
        if {$role eq "reference"} {
            lappend lines "  set pass = 1"
        } else {
            lappend lines "  if \$delay_text le \$limit" "    set pass = 1" "  end"
        }
        lappend lines "  echo \"$head delay=\$delay_text pass=\$pass\"" \
            "else" "  echo \"$head pass=\$pass\"" "end"
    }
    lappend lines "destroy all"
    return $lines
}

# A constraint job: setup or hold of one constrained pin to its related pin,
# or the pulse width of one pin. Points are searched in table order, each
# from a bracket around the value the points before it predict.
proc groups::constraint {cell corner kind description netlist folder} {
    lassign [dict get $::search $kind] wide_low wide_high
    set lines {}
    set plan {}
    if {$kind eq "pulse"} {
        set pin [dict get $description pin]
        set output [dict get $description -output]
        set related $pin
        lassign [pulse_latch $cell $description] data_pin inverted
        set level [dict get $description -level]
        set rest [expr {$level eq "high" ? "low" : "high"}]
        set cases {}
        foreach sequence [dict get $description -sequences] {
            if {[deck::final_level $sequence $pin] != ($rest eq "high")} {
                error "$cell: pulse $pin: a $level pulse starts from $pin $rest, and {$sequence} leaves it $level"
            }
            lappend cases [expr {[llength $cases] / 2}] $sequence
        }
        set grid [lmap slew $::constraint_slews {list $slew}]
    } else {
        set pin [dict get $description pin]
        set related [dict get $description related]
        set output [dict get $description -output]
        set cases [list rise [dict get $description -rise] fall [dict get $description -fall]]
        set grid {}
        foreach related_slew $::constraint_slews {
            foreach slew $::constraint_slews {
                lappend grid [list $related_slew $slew]
            }
        }
    }
    foreach {case sequence} $cases {
        set prefix_end [expr {([llength $sequence] - 1) * $::step + ([llength $sequence] > 1 ? [deck::ramp $::edge_slew] : 0)}]
        set anchor [expr {$prefix_end + $::step + 2.0 * max(abs($wide_low), abs($wide_high)) + [deck::ramp [lindex $::constraint_slews end]]}]
        set stop [expr {$anchor + max(abs($wide_low), abs($wide_high)) + [deck::ramp [lindex $::constraint_slews end]] + $::settle}]
        set waves [deck::waves $cell $sequence $::edge_slew]
        foreach point $grid index [lsearch -all $grid *] {
            set key $kind.$case.$index
            if {$kind eq "pulse"} {
                set ramp [deck::ramp [lindex $point 0]]
                set setup [dict create kind pulse pin $pin related $pin output $output \
                    anchor $anchor stop $stop waves $waves settled [expr {$prefix_end + $::step}] \
                    moving_ramp $ramp fixed_ramp $ramp \
                    moving_from [deck::final_level $sequence $pin] fixed_from {} \
                    expect [expr {[deck::final_level $sequence $data_pin] ^ $inverted}]]
                set low [expr {$ramp + 0.001}]
            } else {
                lassign $point related_slew slew
                set moving_from [deck::final_level $sequence $pin]
                set expect [expr {$kind eq "setup" ? !$moving_from : $moving_from}]
                set setup [dict create kind $kind pin $pin related $related output $output \
                    anchor $anchor stop $stop waves $waves settled [expr {$prefix_end + $::step}] \
                    moving_ramp [deck::ramp $slew] fixed_ramp [deck::ramp $related_slew] \
                    moving_from $moving_from fixed_from [deck::final_level $sequence $related] \
                    expect $expect]
                set low $wide_low
            }
            set probe [list groups::probe $cell $corner $setup $key]
            lappend lines "* $key at $point"
            if {$kind ne "hold"} {
                lappend lines "let value = $wide_high"
                lappend lines {*}[probe $cell $corner $setup $key.reference 0 reference]
                lappend lines "let limit_value = \$delay_text * [expr {1.0 + $::pushout}]" \
                    "set limit = \"\$&limit_value\"" "echo \"@char $key.limit delay=\$limit\""
            }

            # A pulse that passes at the full swing of its ramp needs no search.
            if {$kind eq "pulse"} {
                lappend lines "let value = $low"
                lappend lines {*}[probe $cell $corner $setup $key.floor 0]
                lappend lines "if \$pass eq 1" "let high = $low" "else"
            }
            if {$index == 0} {
                lappend lines "let low = $low" "let high = $wide_high" \
                    "echo \"@char $key.bracket low=\$&low high=\$&high\"" \
                    "repeat $::halvings" "let value = (low + high) / 2"
                lappend lines {*}[{*}$probe 1]
                lappend lines "if \$pass eq 1" "  let high = value" "else" "  let low = value" "end" "end"
            } else {
                lassign [prediction $case $index] centre half
                lappend lines "let centre = $centre"
                lappend lines {*}[search $key $probe $low $wide_high $half]
            }
            if {$kind eq "pulse"} {
                lappend lines "end"
            }
            lappend lines "let [result $case $index] = high"
            lappend plan $key $case $point [expr {$index == 0}]
        }
    }
    set title "$cell [dict get $corner name] $kind $pin $related, written by char/char.tcl"
    set text [deck_text $title $cell $netlist $corner $lines]
    dict create name $kind.$pin.$related folder $folder deck $text \
        reader [list groups::read_constraint $kind $corner $plan]
}

# PREDICTION
# The ngspice vector that holds a point's result
proc groups::result {case index} {
    return result_${case}_$index
}

# The value of a later point from the points searched before it, as an
# ngspice expression, and the half width of the bracket around it. Points run
# along the constrained pin's slews within each slew of the related pin (pulse
# tables have one row). With a point before it in both directions the value
# follows the plane through three neighbours; along one slew it follows the
# line through the two points before, in the slew, or copies the one point
# before.
proc groups::prediction {case index} {
    set columns [llength $::constraint_slews]
    set row [expr {$index / $columns}]
    set column [expr {$index % $columns}]
    if {$row > 0 && $column > 0} {
        set expression "[result $case [expr {$index - 1}]] + [result $case [expr {$index - $columns}]]\
            - [result $case [expr {$index - $columns - 1}]]"
        return [list $expression $::plane_half_width]
    }
    if {$row == 0} {
        set position $column
        set stride 1
    } else {
        set position $row
        set stride $columns
    }
    set before [result $case [expr {$index - $stride}]]
    if {$position == 1} {
        return [list $before $::line_half_width]
    }
    set earlier [result $case [expr {$index - 2 * $stride}]]
    lassign [lrange $::constraint_slews [expr {$position - 2}] $position] first second third
    set ratio [format %.6g [expr {($third - $second) / ($second - $first)}]]
    list "$before + ($before - $earlier) * $ratio" $::line_half_width
}

# SEARCH FROM A PREDICTION
# Two probes at half either side of the vector centre, each held between the
# limits. Where both pass, or both fail, the bracket moves away from the
# boundary, doubling each time, until it holds it; at a limit it stops, and
# the reader finds the point undecided. The bracket is then halved until its
# ends are at most the resolution apart. probe is a command that takes a step
# (0 or 1) and gives the lines of one probe at the vector value, leaving its
# verdict in $pass.
proc groups::search {key probe low high half} {
    set lines [list \
        "if centre lt $low" "  let centre = $low" "end" "if centre gt $high" "  let centre = $high" "end" \
        "let low = centre - $half" "if low lt $low" "  let low = $low" "end" \
        "let high = centre + $half" "if high gt $high" "  let high = $high" "end" \
        "let value = low"]
    lappend lines {*}[{*}$probe 0] "set low_pass = \$pass" "let value = high"
    lappend lines {*}[{*}$probe 0] "set high_pass = \$pass" "let width = high - low"

    # both ends pass, so the boundary lies lower
    lappend lines "if \$low_pass eq 1" "let high = low" "let widening = 1" "while widening gt 0" \
        "let value = high - width" "if value lt $low" "  let value = $low" "end"
    lappend lines {*}[{*}$probe 0]
    lappend lines "if \$pass eq 1" "  let high = value" "  let width = 2 * width" \
        "  if value le $low" "    let widening = 0" "  end" \
        "else" "  let low = value" "  let widening = 0" "end" "end" "end"

    # both ends fail, so the boundary lies higher
    lappend lines "if \$low_pass eq 0" "if \$high_pass eq 0" "let low = high" "let widening = 1" \
        "while widening gt 0" "let value = low + width" "if value gt $high" "  let value = $high" "end"
    lappend lines {*}[{*}$probe 0]
    lappend lines "if \$pass eq 0" "  let low = value" "  let width = 2 * width" \
        "  if value ge $high" "    let widening = 0" "  end" \
        "else" "  let high = value" "  let widening = 0" "end" "end" "end" "end"

    # halvings
    lappend lines "echo \"@char $key.bracket low=\$&low high=\$&high\"" \
        "while (high - low) gt [expr {1.001 * $::resolution}]" "let value = (low + high) / 2"
    lappend lines {*}[{*}$probe 1]
    lappend lines "if \$pass eq 1" "  let high = value" "else" "  let low = value" "end" "end"
    return $lines
}

# The latch that a pulse opens, as its data pin and whether the pulse's output
# is the inverse of its state. A probe passes when the output settles at the
# data level the pulse wrote.
proc groups::pulse_latch {cell description} {
    set pin [dict get $description pin]
    if {![dict exists $description -level] || [dict get $description -level] ni {high low}} {
        error "$cell: pulse $pin needs -level high or -level low"
    }
    set latches [lmap latch [cell::get $cell latch] {
        if {[string trimleft [dict get $latch -enable] !] ne $pin} continue
        set latch
    }]
    if {![llength $latches]} {
        error "$cell: pulse $pin: no latch is enabled by $pin"
    }
    if {[llength $latches] > 1} {
        error "$cell: pulse $pin: [llength $latches] latches are enabled by $pin"
    }
    set latch [lindex $latches 0]
    set state [dict get $latch state]
    set active [expr {[string match !* [dict get $latch -enable]] ? "low" : "high"}]
    if {[dict get $description -level] ne $active} {
        error "$cell: pulse $pin: -level [dict get $description -level], but $pin opens latch $state when $active"
    }
    set data [dict get $latch -data_in]
    if {$data ni [cell::inputs $cell]} {
        error "$cell: pulse $pin: data_in $data of latch $state is not an input pin"
    }
    set output [dict get $description -output]
    set function [cell::function $cell $output]
    if {$function eq $state} {
        return [list $data 0]
    }
    if {$function in [list [dict get $latch inverse] !$state]} {
        return [list $data 1]
    }
    error "$cell: pulse $pin: output $output is $function, not latch $state or its inverse"
}

proc groups::read_constraint {kind corner plan text folder} {
    set records [ngspice::records $text]
    set limits [dict create vdd [dict get $corner vdd] rail_tolerance $::rail_tolerance pushout $::pushout]
    set results [dict create]
    foreach {key case point first} $plan {
        set limit 0.0
        if {$kind ne "hold"} {
            set fields [ngspice::record $records $key.reference]
            if {![dict exists $fields delay]} {
                error "$key: the unconstrained run does not reach its rail"
            }
            set limit [dict get [ngspice::record $records $key.limit] delay]
            set expected [expr {(1.0 + $::pushout) * [dict get $fields delay]}]
            if {abs($limit - $expected) > 1e-5 * $expected} {
                error "$key: delay limit $limit where the push-out gives $expected"
            }
        }
        set probes {}
        foreach record [ngspice::select $records $key] {
            set probe [lindex $record 1]
            dict set probe value [expr {[dict get $probe value]}]
            lappend probes $probe
        }
        if {$kind eq "pulse"} {
            set floor [ngspice::record $records $key.floor]
            dict set floor step 0
            if {[pick::judge pulse $floor $limit $limits]} {
                dict set results $case $point [dict get $floor value]
                continue
            }
            lappend probes $floor
        }
        set bracket [ngspice::record $records $key.bracket]
        if {$first} {
            set width [expr {[dict get $bracket high] - [dict get $bracket low]}]
            set resolution [expr {double($width) / (1 << $::halvings)}]
            set halvings $::halvings
        } else {
            set resolution $::resolution
            set halvings {}
        }
        if {[catch {pick::boundary $kind $probes $limit $limits $resolution $halvings} value]} {
            error "$key at $point: $value"
        }
        dict set results $case $point $value
    }
    return $results
}

# INPUT PINS
# Capacitance is the charge from the pin's source over its swing, at the edge
# slew; energy of an edge that moves no output is taken at every slew.
proc groups::inputs {cell corner netlist folder} {
    set vdd [dict get $corner vdd]
    set lines {}
    set plan {}
    foreach description [cell::get $cell capacitance] {
        set pin [dict get $description pin]
        foreach edge {rise fall} {
            foreach sequence [dict get $description -$edge] index [lsearch -all [dict get $description -$edge] *] {
                set key capacitance.$pin.$edge.$index
                set t_edge [input_edge $cell $sequence $pin $edge]
                set stop [expr {$t_edge + [deck::ramp $::edge_slew] + $::settle}]
                lappend lines "* $key" {*}[alters $cell [deck::waves $cell $sequence $::edge_slew] $vdd] \
                    [tran $stop] \
                    "meas tran charge integ i(v$pin) from=[deck::ns $t_edge] to=[deck::ns $stop]" \
                    "echo \"@char $key charge=\$&charge\"" "destroy all"
                lappend plan capacitance $pin $edge $key
            }
        }
    }
    foreach description [cell::get $cell toggles] {
        set pin [dict get $description pin]
        foreach edge {rise fall} {
            foreach sequence [dict get $description -$edge] index [lsearch -all [dict get $description -$edge] *] {
                set t_edge [input_edge $cell $sequence $pin $edge]
                foreach slew $::slews i [lsearch -all $::slews *] {
                    set key toggle.$pin.$edge.$index.$i
                    set stop [expr {$t_edge + [deck::ramp $slew] + $::settle}]
                    lassign [deck::supply_measures $cell $t_edge $stop] measures fields
                    lappend lines "* $key" {*}[alters $cell [deck::waves $cell $sequence $slew] $vdd] \
                        [tran $stop] {*}$measures \
                        "echo \"@char $key [join $fields]\"" "destroy all"
                    lappend plan toggle $pin $edge [list $key $i [expr {[deck::ramp $slew] + $::settle}]]
                }
            }
        }
    }
    set title "$cell [dict get $corner name] input pins, written by char/char.tcl"
    set text [deck_text $title $cell $netlist $corner $lines]
    dict create name inputs folder $folder deck $text reader [list groups::read_inputs $cell $corner $plan]
}

proc groups::input_edge {cell sequence pin edge} {
    set moved [deck::moved $sequence]
    if {$moved ne [list $pin [expr {$edge eq "rise"}]]} {
        error "$cell: {$sequence} must end with $pin alone making a $edge"
    }
    expr {([llength $sequence] - 1) * $::step}
}

# Capacitance in pF and toggle energy in pJ, each the worst over its sequences.
proc groups::read_inputs {cell corner plan text folder} {
    set records [ngspice::records $text]
    set vdd [dict get $corner vdd]
    set found [dict create]
    foreach {kind pin edge item} $plan {
        if {$kind eq "capacitance"} {
            set charge [dict get [ngspice::record $records $item] charge]
            # the source's current runs into its positive node, so a rising
            # edge draws a negative charge
            set sign [expr {$edge eq "rise" ? -1.0 : 1.0}]
            set farads [expr {$sign * $charge / $vdd}]
            if {$farads <= 0} {
                error "$cell $pin $edge: charge $charge C has the wrong sign"
            }
            dict lappend found [list capacitance $pin $edge] [expr {$farads * 1e12}]
        } else {
            lassign $item key index window
            set fields [ngspice::record $records $key]
            dict lappend found [list toggle $pin $edge $index] [expr {[supply_energy $cell $fields $vdd $window] * 1e12}]
        }
    }
    set results [dict create]
    dict for {path values} $found {
        dict set results {*}$path [pick::worst $values [join $path]]
    }
    return $results
}

# LEAKAGE, FIRST PASS
# A transient writes each state and ngspice saves every node voltage.
proc groups::leakage_write {cell corner netlist folder} {
    set vdd [dict get $corner vdd]
    set lines {}
    foreach state [cell::get $cell leakage] index [lsearch -all [cell::get $cell leakage] *] {
        set sequence [dict get $state -write]
        set stop [expr {[llength $sequence] * $::step}]
        lappend lines "* [dict get $state when]" {*}[alters $cell [deck::waves $cell $sequence $::edge_slew] $vdd] \
            [tran $stop] "wrnodev state$index.nodes" "destroy all"
    }
    set title "$cell [dict get $corner name] leakage states, written by char/char.tcl"
    set text [deck_text $title $cell $netlist $corner $lines]
    dict create name leakage_write folder $folder deck $text reader [list groups::read_written $cell]
}

proc groups::read_written {cell text folder} {
    set nodes [dict create]
    foreach state [cell::get $cell leakage] index [lsearch -all [cell::get $cell leakage] *] {
        dict set nodes $index [ngspice::nodes [file join $folder state$index.nodes]]
    }
    return $nodes
}

# LEAKAGE, SECOND PASS
# One copy of the cell per state, each with its own sources, every node set
# from the first pass, and one operating point for all.
proc groups::leakage_op {cell corner netlist folder written} {
    set vdd [dict get $corner vdd]
    set ports [deck::ports $netlist $cell]
    set lines {}
    foreach state [cell::get $cell leakage] index [lsearch -all [cell::get $cell leakage] *] {
        set suffix _s$index
        set levels [cell::levels [dict get $state -write]]
        foreach {pin kind} [cell::supplies $cell] {
            lappend lines "v$pin$suffix $pin$suffix 0 [expr {$kind eq {power} ? $vdd : 0}]"
        }
        foreach pin [cell::inputs $cell] {
            lappend lines "v$pin$suffix $pin$suffix 0 [expr {[dict get $levels $pin] ? $vdd : 0}]"
        }
        lappend lines "xdut$suffix [lmap port $ports {string cat $port $suffix}] $cell"
        dict for {node volts} [dict get $written $index] {
            if {[regexp {^xdut\.(.+)$} $node -> inner]} {
                set node xdut$suffix.$inner
            } else {
                set node $node$suffix
            }
            lappend lines ".nodeset v($node)=$volts"
        }
    }
    set title "$cell [dict get $corner name] leakage operating point, written by char/char.tcl"
    set text [join [concat [deck::header $title $netlist $corner] $lines \
        [control [list op "write leakage.raw"]]] \n]
    dict create name leakage_op folder $folder deck $text reader [list groups::read_leakage $cell $corner]
}

# Leakage in nW per state, after every storage node has been read back.
proc groups::read_leakage {cell corner text folder} {
    set vdd [dict get $corner vdd]
    set plots [ngspice::raw [file join $folder leakage.raw]]
    set values [dict get [lindex $plots 0] values]
    set results [dict create]
    foreach state [cell::get $cell leakage] index [lsearch -all [cell::get $cell leakage] *] {
        set suffix _s$index
        set levels [cell::levels [dict get $state -write]]
        set sources {}
        foreach {pin kind} [cell::supplies $cell] {
            lappend sources $pin [expr {$kind eq {power} ? $vdd : 0.0}] [raw_value $values i(v$pin$suffix)]
        }
        foreach pin [cell::inputs $cell] {
            lappend sources $pin [expr {[dict get $levels $pin] ? $vdd : 0.0}] [raw_value $values i(v$pin$suffix)]
        }
        set voltages [dict create]
        dict for {node level} [cell::storage_levels $cell [dict get $state -state]] {
            dict set voltages $node [raw_value $values v(xdut$suffix.$node)]
        }
        if {[catch {pick::readback $voltages [cell::storage_levels $cell [dict get $state -state]] $vdd $::rail_tolerance} message]} {
            error "$cell [dict get $state when]: $message"
        }
        dict set results [dict get $state when] [expr {[pick::leakage $sources] * 1e9}]
    }
    return $results
}

proc groups::raw_value {values name} {
    set name [string tolower $name]
    if {![dict exists $values $name]} {
        error "the operating point has no $name"
    }
    set list [dict get $values $name]
    if {[llength $list] != 1} {
        error "$name has [llength $list] values at the operating point"
    }
    lindex $list 0
}
