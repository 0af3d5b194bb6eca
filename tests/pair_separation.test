package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set python /opt/eda/bin/python3
if {[info exists ::env(PYTHON_EXE)]} {
    set python $::env(PYTHON_EXE)
}
set tool [file join $root tools pair_separation.py]
set cases [file join $root tests cases pair_separation]
set scratch [file join $root build tests pair_separation]
file mkdir $scratch

# HELPERS
proc build {recipe} {
    set gds [file join $::scratch $recipe.gds]
    exec $::python [file join $::root tests lib gds_recipe.py] [file join $::cases $recipe.txt] $gds latch_cell
    return $gds
}

# Exit code and output (stdout and stderr together) of one run. On a
# non-zero exit, exec adds a line of its own, which is removed.
proc measure {gds {cell latch_cell}} {
    set status [catch {exec $::python $::tool $gds $cell 2>@1} output options]
    if {!$status} {
        return [list 0 $output]
    }
    lassign [dict get $options -errorcode] kind pid code
    if {$kind ne "CHILDSTATUS"} {
        return -code error $output
    }
    list $code [regsub {\nchild process exited abnormally$} $output {}]
}

# Exit code, the two named pair lines and the summary lines.
proc contest {recipe first second} {
    lassign [measure [build $recipe]] code output
    set lines [lsearch -all -inline -regexp [split $output \n] "^pair ($first|$second) |^pair_separation_um |^\\* "]
    list $code {*}$lines
}

# CLEAN LAYOUT
# Only the drain side of each diffusion is on its node, so the piece past
# the gate must not count.
test clean-1 {every upsetting pair and the least} {
    measure [build clean]
} [list 0 [join {
    {pair P0-P2 = 2.600}
    {pair N0-N2 = 2.550}
    {pair P1-P3 = 2.500}
    {pair N1-N3 = 2.650}
    {pair P0-N1 = 2.767}
    {pair P1-N2 = 2.732}
    {pair P2-N3 = 2.825}
    {pair P3-N0 = 4.887}
    {pair_separation_um = 2.500}
    {* closest pair P1-P3}
} \n]]

# ORDER OF THE TWO CLOSEST PAIRS
test order-1 {the earlier listed pair is the closer} {
    contest order_earlier N0-N2 P1-P3
} {0 {pair N0-N2 = 2.350} {pair P1-P3 = 2.360} {pair_separation_um = 2.350} {* closest pair N0-N2}}

test order-2 {the later listed pair is the closer} {
    contest order_later N0-N2 P1-P3
} {0 {pair N0-N2 = 2.360} {pair P1-P3 = 2.350} {pair_separation_um = 2.350} {* closest pair P1-P3}}

# LABELS AND NETS
test label-1 {missing node label} {
    measure [build missing_label]
} {1 {pair_separation: latch_cell: no n2 label on 69/5}}

test label-2 {node label on no metal} {
    measure [build label_off_metal]
} {1 {pair_separation: latch_cell: n2 label at (5.000, 2.500) is on no met2 (69/20) shape}}

test label-3 {two node labels on one net} {
    measure [build merged_nets]
} {1 {pair_separation: latch_cell: n0 and n1 labels are on one net}}

# DIFFUSIONS AND LAYERS
test drain-1 {node without a p+ drain} {
    measure [build no_pplus]
} {1 {pair_separation: latch_cell: n1 has no p+ drain (diff in nwell under psdm)}}

test drain-2 {layout without nwell} {
    measure [build no_nwell]
} {1 {pair_separation: latch_cell: no nwell (64/20) shapes}}

# INPUT FILES
test input-1 {missing GDS file} {
    measure [file join $scratch absent.gds]
} [list 1 "pair_separation: latch_cell: no GDS file [file join $scratch absent.gds]"]

test input-2 {text file in place of GDS} -body {
    set path [file join $scratch garbled.gds]
    set handle [open $path w]
    puts $handle "GDS 65/20 0 0 1 1"
    close $handle
    measure $path
} -match glob -result {1 {pair_separation: latch_cell: cannot read */garbled.gds as GDS: *}}

test input-3 {truncated GDS} -body {
    set handle [open [build clean] rb]
    set head [read $handle 300]
    close $handle
    set path [file join $scratch truncated.gds]
    set handle [open $path wb]
    puts -nonewline $handle $head
    close $handle
    measure $path
} -match glob -result {1 {pair_separation: latch_cell: cannot read */truncated.gds as GDS: *}}

test input-4 {cell not in the file} -body {
    measure [build clean] other_cell
} -match glob -result {1 {pair_separation: other_cell: no cell other_cell in */clean.gds}}

file delete -force $scratch
cleanupTests
