package require Tcl 8.6
package require fileutil

# SETUP
set root [file dirname [file dirname [file normalize [info script]]]]
foreach file {ngspice pool} {
    source [file join $root char $file.tcl]
}
set build [file join $root build leakage_hot]
set doc [file join $root doc leakage.rst]
set command "tclsh tools/leakage_hot.tcl"
set corner {process ff temp 125 vdd 1.8}
set offsum_limit 10         ;# percent, as signoff holds it at tt and ss

# BENCHES
# The cells each deck instantiates, from build/extracted, and every figure it
# must print.
set benches {
    leak_dice_lat_1 {
        cells {dice_lat_1 sky130_fd_sc_hd__dlxtp_1}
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
proc hot_deck {text bench netlists} {
    global corner command env
    set lines [split [string trimright $text] \n]
    set models [file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    set out [list "[lindex $lines 0], [dict get $corner process] [dict get $corner temp] C [dict get $corner vdd] V, written by $command from benches/$bench.sp"]
    lappend out ".lib \"$models\" [dict get $corner process]"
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
        if {![ngspice::is_number $value]} {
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

# 3 significant digits without an exponent, counts as integers
proc figure_text {name value} {
    if {[string match *errors $name]} {
        return [format %.0f $value]
    }
    if {$value == 0} {
        return 0
    }
    set rounded [format %.2e $value]
    set decimals [expr {max(0, 2 - int(floor(log10(abs($rounded)))))}]
    format "%.${decimals}f" $value
}

proc figures_file {bench figures} {
    global command corner
    set lines [list "# written by $command (make leakage-hot) from benches/$bench.sp at [dict get $corner process] [dict get $corner temp] C [dict get $corner vdd] V"]
    dict for {name value} $figures {
        lappend lines "$name = $value"
    }
    join $lines \n
}

# DOC BLOCK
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

proc doc_block {bench figures commit} {
    global corner
    set lines [wrap "Written by ``make leakage-hot`` (tools/leakage_hot.tcl) from benches/$bench.sp at\
        [dict get $corner process], [dict get $corner temp] C and [dict get $corner vdd] V, $commit." 78]
    lappend lines "" ".. list-table::" "   :header-rows: 1" "" "   * - Figure" "     - Value"
    dict for {name value} $figures {
        lappend lines "   * - $name" "     - [figure_text $name $value]"
    }
    return $lines
}

# The block sits between ".. leakage-hot BENCH begin" and ".. leakage-hot BENCH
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

# The table of a bench's block in the doc against the table a run gives, so a
# committed figure that a run no longer gives is found.
proc table_lines {lines} {
    set start [lsearch -exact $lines ".. list-table::"]
    if {$start < 0} {
        error "no list-table in the block"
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
foreach path [list [file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice] \
        [file join $env(PDK_ROOT) sky130A libs.tech ngspice spinit] $doc] {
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
# once every bench has passed.
set jobs {}
dict for {bench description} $benches {
    file delete [file join $build $bench.txt]
    set deck [file join $root benches $bench.sp]
    if {![file readable $deck]} {
        fail "cannot read benches/$bench.sp"
    }
    set netlists {}
    foreach cell [dict get $description cells] {
        set netlist [file join $root build extracted $cell.spice]
        if {![file readable $netlist]} {
            fail "build/extracted/$cell.spice is missing (signoff extract signoff/purlin.toml $cell)"
        }
        lappend netlists $netlist
    }
    if {[catch {hot_deck [fileutil::cat $deck] $bench $netlists} text]} {
        fail $text
    }
    lappend jobs [dict create folder [file join $build $bench] deck $text]
}
puts "leakage_hot: running [join [dict keys $benches] {, }] at [dict get $corner process] [dict get $corner temp] C"
if {[catch {pool::run $jobs $size} logs]} {
    fail $logs
}

set results [dict create]
foreach {bench description} $benches text $logs {
    if {[catch {read_figures $text $bench [dict get $description figures]} figures]} {
        fail "$figures (see build/leakage_hot/$bench/deck.log)"
    }
    dict set results $bench $figures
}

set rst [fileutil::cat $doc]
dict for {bench figures} $results {
    if {$check} {
        if {[catch {stale_figures $rst $bench [doc_block $bench $figures $commit]} message]} {
            fail $message
        }
    } elseif {[catch {replace_block $rst $bench [doc_block $bench $figures $commit]} rst]} {
        fail $rst
    }
}
dict for {bench figures} $results {
    fileutil::writeFile [file join $build $bench.txt] "[figures_file $bench $figures]\n"
    puts [figures_file $bench $figures]
}
if {$check} {
    puts "leakage_hot: doc/leakage.rst gives the figures of this run"
} else {
    fileutil::writeFile $doc $rst
    puts "leakage_hot: wrote build/leakage_hot/*.txt and doc/leakage.rst"
}
