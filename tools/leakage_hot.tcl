package require Tcl 8.6
package require fileutil

# SETUP
set root [file dirname [file dirname [file normalize [info script]]]]
foreach file {ngspice pool models} {
    source [file join $root char $file.tcl]
}
set build [file join $root build leakage_hot]
set doc [file join $root doc leakage.rst]
set command "tclsh tools/leakage_hot.tcl"
set corners {
    tt {process tt temp 25 vdd 1.8}
    ss {process ss temp 100 vdd 1.8}
    ff {process ff temp 125 vdd 1.8}
}
set hot_corner ff
set offsum_limit 10         ;# percent, as signoff holds it at tt and ss
set same_cell_limit 1       ;# percent, our cell between runs of one corner
set bare_limit 1            ;# percent, bare extraction against the kit's netlist

# BENCHES
# The cells each deck instantiates, from build/extracted, the kit cell among
# them, and every figure it must print.
set benches {
    leak_dice_lat_1 {
        cells {dice_lat_1 sky130_fd_sc_hd__dlxtp_1}
        kit sky130_fd_sc_hd__dlxtp_1
        figures {
            readback_errors kit_readback_errors
            d0_q0_pw d0_q1_pw d1_q0_pw d1_q1_pw worst_pw best_pw
            kit_d0_q0_pw kit_d0_q1_pw kit_d1_q0_pw kit_d1_q1_pw kit_worst_pw kit_best_pw
            ratio_to_kit offsum_pw offsum_error_pct
        }
    }
}

proc fail {message} {
    puts stderr "leakage_hot: $message"
    exit 1
}

# DECK
# The bench keeps its title and body. Models, temperature, options, the
# supply and the cells come from the header, as signoff supplies them, so a
# deck that brings its own fails rather than being silently overridden.
proc hot_deck {text bench netlists corner} {
    global command
    set lines [split [string trimright $text] \n]
    set out [list "[lindex $lines 0], [corner_words $corner], written by $command from benches/$bench.sp"]
    lappend out {*}[models::header [dict get $corner process] -cells]
    lappend out ".temp [dict get $corner temp]"
    lappend out ".option gmin=1e-15 abstol=1e-15"
    lappend out ".param vdd=[dict get $corner vdd]"
    foreach netlist $netlists {
        lappend out ".include \"$netlist\""
    }
    set controls 0
    set ends 0
    set threads [regexp -line {^\s*set\s+num_threads\s*=\s*1\s*$} $text]
    foreach line [lrange $lines 1 end] {
        set word [string tolower [lindex [regexp -inline {^\s*(\S*)} $line] 1]]
        if {$word in {.lib .include .inc .temp .option .options}} {
            error "benches/$bench.sp has its own $word line; the runner supplies it"
        }
        if {[regexp -nocase {^\s*\.param\s+vdd\s*=} $line]} {
            error "benches/$bench.sp sets vdd; the runner supplies it"
        }
        if {$word eq ".endc"} {
            incr ends
            lappend out "echo \"@char done\""
        }
        lappend out $line
        if {$word eq ".control"} {
            incr controls
            if {!$threads} {
                lappend out "set num_threads=1"
            }
        }
    }
    if {$controls != 1 || $ends != 1} {
        error "benches/$bench.sp needs exactly one .control section"
    }
    return [join $out \n]
}

# FIGURES
# Every "name = value" line of the log, in the order of the bench's list. A
# line that looks like a figure but does not read as one fails, as does a
# figure missing, printed twice or not listed. A state that did not read back
# its stored value voids the run.
proc read_figures {text bench expected} {
    ngspice::check_log $text

    # Without the kit's start-up file the worst state of dice_lat_1 read 70 %
    # higher at ff 125 C, so a run outside the HSPICE mode is refused.
    if {![regexp -line {^Note: Compatibility modes selected: hs\M} $text]} {
        error "$bench: ngspice did not run in the kit's HSPICE compatibility mode (no .spiceinit read)"
    }
    set found [dict create]
    foreach line [split $text \n] {
        if {![regexp {^\s*([a-z][a-z0-9_]*)\s*=\s*(.*?)\s*$} $line -> name value]} continue
        if {![number::valid $value]} {
            error "$bench: unreadable figure line: [string trim $line]"
        }
        if {$name ni $expected} {
            error "$bench: figure $name is not listed for this bench"
        }
        if {[dict exists $found $name]} {
            error "$bench: figure $name printed twice"
        }
        dict set found $name $value
    }
    set figures [dict create]
    foreach name $expected {
        if {![dict exists $found $name]} {
            error "$bench: no figure $name"
        }
        set value [dict get $found $name]
        if {[string match *readback_errors $name] && $value != 0} {
            error "$bench: $name = $value, so a state did not hold"
        }
        if {$name eq "offsum_error_pct" && $value > $::offsum_limit} {
            error "$bench: offsum_error_pct = $value, over $::offsum_limit %"
        }
        dict set figures $name $value
    }
    return $figures
}

# Counts as integers, every other figure to 3 significant digits
proc figure_text {name value} {
    if {[string match *errors $name]} {
        return [format %.0f $value]
    }
    number::figure $value
}

# A corner as words, "ff 125 C 1.8 V"
proc corner_words {corner} {
    return "[dict get $corner process] [dict get $corner temp] C [dict get $corner vdd] V"
}

proc figures_file {bench figures corner {source ""}} {
    global command
    set line "# written by $command (make leakage-hot) from benches/$bench.sp at [corner_words $corner]"
    if {$source ne ""} {
        append line " $source"
    }
    set lines [list $line]
    dict for {name value} $figures {
        lappend lines "$name = $value"
    }
    join $lines \n
}

# KIT NETLISTS
# The kit's SPICE netlist names its inner nets as Magic does (a_560_47#), and
# signoff's extraction drops the '#', which is how the decks name them. The
# cell's subcircuit is copied out with the '#' dropped, continuation lines
# joined and every other cell of the library left out.
proc kit_subckt {text cell} {
    set lines {}
    foreach line [split [string map {\r ""} $text] \n] {
        if {[regexp {^\+(.*)$} $line -> rest] && [llength $lines]} {
            lset lines end "[lindex $lines end] [string trim $rest]"
        } else {
            lappend lines $line
        }
    }
    set starts [lsearch -all -regexp $lines "^\\s*\\.subckt\\s+${cell}(\\s|\$)"]
    if {[llength $starts] != 1} {
        error "the kit's netlist holds [llength $starts] subcircuits named $cell"
    }
    set start [lindex $starts 0]
    set end [lsearch -start $start -regexp $lines {^\s*\.ends\M}]
    if {$end < 0} {
        error "the kit's subcircuit $cell has no .ends"
    }
    set body [lrange $lines $start $end]
    if {[llength [lsearch -all -regexp $body {^\s*\.subckt\M}]] != 1} {
        error "the kit's subcircuit $cell holds another .subckt before its .ends"
    }
    set devices [lsearch -all -regexp $body {^\s*[xXmM]}]
    if {![llength $devices]} {
        error "the kit's subcircuit $cell has no devices"
    }
    string map {# ""} [join $body \n]
}

# The extracted cell with its diffusion areas and perimeters taken out, which
# should leak as the kit's netlist does.
proc bare_diffusions {text} {
    set out {}
    set stripped 0
    foreach line [split $text \n] {
        if {[regexp {^\s*[xXmM]} $line]} {
            set bare [regsub -all -nocase {\s+(ad|as|pd|ps)\s*=\s*\S+} $line ""]
            if {$bare ne $line} {
                incr stripped
            }
            set line $bare
        }
        lappend out $line
    }
    if {!$stripped} {
        error "no device of the extracted netlist has diffusion areas to take out"
    }
    join $out \n
}

# RUNS
# Each bench runs at every corner with the kit cell as signoff extracts it,
# and with the same cell from the kit's SPICE netlist and from the extraction
# without diffusions. The extracted run at the hot corner is the hot-corner
# figure.
set references {
    extracted {words "with the kit cell as extracted"}
    netlist {words "with the kit cell from the kit's SPICE netlist"}
    bare {words "with the kit cell as extracted, without diffusion areas"}
}

proc run_name {bench corner reference} {
    if {$corner eq $::hot_corner && $reference eq "extracted"} {
        return $bench
    }
    return ${bench}_${reference}_$corner
}

# CROSS-CHECKS
proc percent_apart {value base} {
    if {![string is double -strict $value] || ![string is double -strict $base] || $base <= 0} {
        error "cannot compare $value with $base"
    }
    expr {100.0 * abs($value - $base) / $base}
}

# Our cell is the same in every run of one corner, so its figures must agree;
# a run whose kit cell was swapped wrongly disturbs them first.
proc same_cell {bench corner runs states} {
    set base [dict get $runs extracted]
    foreach reference {netlist bare} {
        foreach state $states {
            set apart [percent_apart [dict get $runs $reference ${state}_pw] [dict get $base ${state}_pw]]
            if {$apart > $::same_cell_limit} {
                error "$bench at $corner: ${state}_pw of our cell is [format %.3g $apart] % apart between the $reference and extracted runs"
            }
        }
    }
}

# The extraction without diffusions against the netlist, state by state, so
# the gap between the two references is the diffusions alone.
proc bare_agrees {bench corner runs states} {
    foreach state $states {
        set apart [percent_apart [dict get $runs bare kit_${state}_pw] [dict get $runs netlist kit_${state}_pw]]
        if {$apart > $::bare_limit} {
            error "$bench at $corner: kit_${state}_pw is [format %.3g $apart] % apart between the bare extraction and the kit's netlist, over $::bare_limit %"
        }
    }
}

# The hold states a bench prints, from its kit figures
proc bench_states {figures} {
    set states {}
    foreach name $figures {
        if {[regexp {^kit_(d\d+_q\d+)_pw$} $name -> state]} {
            lappend states $state
        }
    }
    if {![llength $states]} {
        error "no kit_dX_qY_pw figures listed"
    }
    return $states
}

# DOC BLOCKS
proc wrap {text width} {
    set lines {}
    set line ""
    foreach word [split $text " "] {
        if {$line ne "" && [string length "$line $word"] > $width} {
            lappend lines $line
            set line $word
        } elseif {$line eq ""} {
            set line $word
        } else {
            append line " " $word
        }
    }
    lappend lines $line
}

proc doc_block {bench figures commit corner} {
    set lines [wrap "Written by ``make leakage-hot`` (tools/leakage_hot.tcl) from benches/$bench.sp at\
        [dict get $corner process], [dict get $corner temp] C and [dict get $corner vdd] V, $commit." 78]
    lappend lines "" ".. list-table::" "   :header-rows: 1" "" "   * - Figure" "     - Value"
    dict for {name value} $figures {
        lappend lines "   * - $name" "     - [figure_text $name $value]"
    }
    return $lines
}

# Numbers bare, as printed, and words quoted
proc csv_row {items} {
    set cells {}
    foreach item $items {
        if {[string is double -strict $item]} {
            lappend cells $item
        } else {
            lappend cells "\"$item\""
        }
    }
    join $cells ", "
}

# The kit cell per corner and state from both references, with our worst
# state against each. results holds corner, then reference, then figures.
proc kit_block {bench kit states results commit} {
    global corners
    set vdd [dict get [lindex [dict values $corners] 0] vdd]
    set lines [wrap "Written by ``make leakage-hot`` (tools/leakage_hot.tcl) from benches/$bench.sp at\
        $vdd V, with $kit as signoff extracts it, from the kit's SPICE netlist and as extracted\
        without diffusion areas, $commit." 78]
    lappend lines "" ".. csv-table:: $kit hold leakage (pW)" \
        "   :header: [csv_row {Corner D Q Extracted Netlist {No diffusions} {Extracted / netlist}}]" ""
    dict for {name corner} $corners {
        set where "$name, [dict get $corner temp] C"
        set runs [dict get $results $name]
        foreach state [concat $states worst] {
            set key [expr {$state eq "worst" ? "kit_worst_pw" : "kit_${state}_pw"}]
            set extracted [dict get $runs extracted $key]
            set netlist [dict get $runs netlist $key]
            if {$state eq "worst"} {
                set levels {worst {}}
            } else {
                regexp {^d(\d+)_q(\d+)$} $state -> data stored
                set levels [list $data $stored]
            }
            lappend lines "   [csv_row [concat [list $where] $levels [list [figure_text $key $extracted] \
                [figure_text $key $netlist] [figure_text $key [dict get $runs bare $key]] \
                [figure_text ratio [expr {$extracted / $netlist}]]]]]"
        }
    }
    lappend lines "" ".. csv-table:: Worst hold state of ours against each reference" \
        "   :header: [csv_row {Corner {Ours (pW)} {Over extracted} {Over netlist}}]" ""
    dict for {name corner} $corners {
        set runs [dict get $results $name]
        set ours [dict get $runs extracted worst_pw]
        lappend lines "   [csv_row [list "$name, [dict get $corner temp] C" [figure_text worst_pw $ours] \
            [figure_text ratio [expr {$ours / [dict get $runs extracted kit_worst_pw]}]] \
            [figure_text ratio [expr {$ours / [dict get $runs netlist kit_worst_pw]}]]]]"
    }
    return $lines
}

# A block sits between ".. leakage-hot NAME begin" and ".. leakage-hot NAME
# end", each once and in that order; the markers stay.
proc replace_block {text bench block} {
    set lines [split $text \n]
    set begin [lsearch -all -exact $lines ".. leakage-hot $bench begin"]
    set end [lsearch -all -exact $lines ".. leakage-hot $bench end"]
    if {[llength $begin] != 1 || [llength $end] != 1} {
        error "doc/leakage.rst needs one '.. leakage-hot $bench begin' and one '.. leakage-hot $bench end' line,\
            found [llength $begin] and [llength $end]"
    }
    if {$end < $begin} {
        error "doc/leakage.rst has the end marker of $bench before its begin marker"
    }
    join [concat [lrange $lines 0 $begin] [list ""] $block [list ""] [lrange $lines $end end]] \n
}

# The tables of a block in the doc against those a run gives, so a committed
# figure that a run no longer gives is found.
proc table_lines {lines} {
    set start [lsearch -regexp $lines {^\.\. (list|csv)-table::}]
    if {$start < 0} {
        error "no table in the block"
    }
    lrange $lines $start end
}

proc stale_figures {text bench block} {
    set lines [split $text \n]
    set begin [lsearch -all -exact $lines ".. leakage-hot $bench begin"]
    set end [lsearch -all -exact $lines ".. leakage-hot $bench end"]
    if {[llength $begin] != 1 || [llength $end] != 1 || $end < $begin} {
        error "doc/leakage.rst has no single block for $bench"
    }
    set committed [string trim [join [table_lines [lrange $lines [expr {$begin + 1}] [expr {$end - 1}]]] \n]]
    set run [string trim [join [table_lines $block] \n]]
    if {$committed ne $run} {
        error "doc/leakage.rst gives other figures for $bench than this run; run make leakage-hot and commit"
    }
}

proc commit_words {} {
    global root
    set title [exec git -C $root log -1 --format=%s]
    set changes [exec git -C $root status --porcelain -- . :!doc/leakage.rst]
    if {$changes eq ""} {
        return "at commit \"$title\""
    }
    return "on commit \"$title\" with uncommitted changes"
}

# Tests source this file for its procs and stop here, before anything needs
# ngspice or the PDK.
if {[file normalize [info script]] ne [file normalize $::argv0]} {
    return
}

# With -check the doc is compared with the run and left as it is.
set check [expr {$argv eq "-check"}]
if {!$check && [llength $argv]} {
    fail "usage: tclsh tools/leakage_hot.tcl ?-check?"
}

if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
    fail "PDK_ROOT is not set"
}
set kit_netlist [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
foreach path [list [file join $env(PDK_ROOT) sky130A libs.tech ngspice spinit] $kit_netlist $doc] {
    if {![file readable $path]} {
        fail "cannot read $path"
    }
}
if {[auto_execok ngspice] eq ""} {
    fail "ngspice is not on PATH"
}
if {[catch commit_words commit]} {
    fail "no commit to name: $commit"
}
if {[catch {pool::size} size]} {
    fail $size
}

# RUN
# A failed run leaves no figure file behind, and the doc is written only
# once every run has passed.
file mkdir [file join $build netlists]
set jobs {}
set order {}
dict for {bench description} $benches {
    set deck [file join $root benches $bench.sp]
    if {![file readable $deck]} {
        fail "cannot read benches/$bench.sp"
    }
    set kit [dict get $description kit]
    set netlists [dict create]
    foreach cell [dict get $description cells] {
        set netlist [file join $root build extracted $cell.spice]
        if {![file readable $netlist]} {
            fail "build/extracted/$cell.spice is missing (signoff extract signoff/purlin.toml $cell)"
        }
        dict set netlists $cell $netlist
    }
    set inputs [dict create extracted [dict values $netlists]]

    if {[catch {kit_subckt [fileutil::cat $kit_netlist] $kit} text]} {
        fail $text
    }
    set path [file join $build netlists $kit.spice]
    fileutil::writeFile $path "* $kit copied by $command from [file tail $kit_netlist], '#' dropped from net names\n$text\n"
    dict set inputs netlist [dict values [dict replace $netlists $kit $path]]

    if {[catch {bare_diffusions [fileutil::cat [dict get $netlists $kit]]} text]} {
        fail "build/extracted/$kit.spice: $text"
    }
    set path [file join $build netlists $kit.bare.spice]
    fileutil::writeFile $path "* $kit written by $command from build/extracted/$kit.spice without ad, as, pd and ps\n$text\n"
    dict set inputs bare [dict values [dict replace $netlists $kit $path]]

    dict for {corner_name corner} $corners {
        foreach reference {extracted netlist bare} {
            set name [run_name $bench $corner_name $reference]
            file delete [file join $build $name.txt]
            if {[catch {hot_deck [fileutil::cat $deck] $bench [dict get $inputs $reference] $corner} text]} {
                fail $text
            }
            lappend jobs [dict create folder [file join $build $name] deck $text]
            lappend order [list $bench $corner_name $reference $name]
        }
    }
}
puts "leakage_hot: running [join [dict keys $benches] {, }] at [join [dict keys $corners] {, }], [llength $jobs] runs"
if {[catch {pool::run $jobs $size} logs]} {
    fail $logs
}

set results [dict create]
foreach run $order text $logs {
    lassign $run bench corner_name reference name
    if {[catch {read_figures $text $bench [dict get $benches $bench figures]} figures]} {
        fail "$figures (see build/leakage_hot/$name/deck.log)"
    }
    dict set results $bench $corner_name $reference $figures
}
dict for {bench by_corner} $results {
    set states [bench_states [dict get $benches $bench figures]]
    dict for {corner_name runs} $by_corner {
        if {[catch {same_cell $bench $corner_name $runs $states; bare_agrees $bench $corner_name $runs $states} message]} {
            fail $message
        }
    }
}

set rst [fileutil::cat $doc]
dict for {bench by_corner} $results {
    set kit [dict get $benches $bench kit]
    set blocks [list $bench [doc_block $bench [dict get $by_corner $hot_corner extracted] $commit [dict get $corners $hot_corner]] \
        "$bench kit netlist" [kit_block $bench $kit [bench_states [dict get $benches $bench figures]] $by_corner $commit]]
    foreach {name block} $blocks {
        if {$check} {
            if {[catch {stale_figures $rst $name $block} message]} {
                fail $message
            }
        } elseif {[catch {replace_block $rst $name $block} rst]} {
            fail $rst
        }
    }
}
foreach run $order {
    lassign $run bench corner_name reference name
    set source [expr {$corner_name eq $hot_corner && $reference eq "extracted" ? "" : [dict get $references $reference words]}]
    set text [figures_file $bench [dict get $results $bench $corner_name $reference] [dict get $corners $corner_name] $source]
    fileutil::writeFile [file join $build $name.txt] "$text\n"
    if {$name eq $bench} {
        puts $text
    }
}
if {$check} {
    puts "leakage_hot: doc/leakage.rst gives the figures of this run"
} else {
    fileutil::writeFile $doc $rst
    puts "leakage_hot: wrote build/leakage_hot/*.txt and doc/leakage.rst"
}
