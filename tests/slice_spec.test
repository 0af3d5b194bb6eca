package require tcltest
namespace import ::tcltest::*

source [file join [file dirname [file normalize [info script]]] .. slice spec.tcl]

proc nanometres {value} {
    expr {round($value * 1000)}
}

# GRIDS
test bit_pitch-1 {bit pitch is fifteen met2 tracks} {
    expr {[nanometres [slice::spec bit_pitch]] == 15 * [nanometres 0.46]}
} 1

test bit_pitch-2 {track count and grid agree with the pitch} {
    expr {[slice::spec tracks count] * [nanometres [slice::spec tracks grid]]
          == [nanometres [slice::spec bit_pitch]]}
} 1

test vertical_grid-1 {vertical grid} {
    nanometres [slice::spec vertical_grid]
} 340

# TRACKS
test tracks-1 {every centre on the 0.46 grid with offset 0.23} {
    set offgrid {}
    dict for {name centre} [slice::spec tracks centres] {
        if {([nanometres $centre] - 230) % 460 != 0} {
            lappend offgrid $name
        }
    }
    set offgrid
} {}

test tracks-2 {every track lies inside the pitch} {
    set half [expr {[nanometres [slice::spec tracks width]] / 2}]
    set pitch [nanometres [slice::spec bit_pitch]]
    set outside {}
    dict for {name centre} [slice::spec tracks centres] {
        set x [nanometres $centre]
        if {$x - $half < 0 || $x + $half > $pitch} {
            lappend outside $name
        }
    }
    set outside
} {}

test tracks-3 {track centres are distinct} {
    set centres [lmap centre [dict values [slice::spec tracks centres]] {nanometres $centre}]
    expr {[llength [lsort -unique -integer $centres]] == [llength $centres]}
} 1

test tracks-4 {track names} {
    dict keys [slice::spec tracks centres]
} {D CK T0 T1 T2 Q}

# ROWS
test rows-1 {each row is MX exactly when the row above is R0} {
    set wrong {}
    set rows [slice::spec rows]
    for {set index 1} {$index < [llength $rows]} {incr index} {
        set above [dict get [lindex $rows [expr {$index - 1}]] orientation]
        set here [dict get [lindex $rows $index] orientation]
        if {($here eq "MX") != ($above eq "R0")} {
            lappend wrong $index
        }
    }
    set wrong
} {}

test rows-2 {rails shared between rows carry one net} {
    set bottom [slice::spec rails bottom]
    set top [slice::spec rails top]
    set edges {}
    foreach row [slice::spec rows] {
        if {[dict get $row orientation] eq "R0"} {
            lappend edges [list $top $bottom]
        } else {
            lappend edges [list $bottom $top]
        }
    }
    set clashes {}
    for {set index 1} {$index < [llength $edges]} {incr index} {
        set above [lindex $edges [expr {$index - 1}] 1]
        set here [lindex $edges $index 0]
        if {$above ne $here} {
            lappend clashes $index
        }
    }
    set clashes
} {}

test rows-3 {every dice_df_1 row is R0} {
    set flipped {}
    set index 0
    foreach row [slice::spec rows] {
        if {[dict get $row cell] eq "dice_df_1" && [dict get $row orientation] ne "R0"} {
            lappend flipped $index
        }
        incr index
    }
    set flipped
} {}

test rows-4 {column cells top to bottom} {
    lmap row [slice::spec rows] {dict get $row cell}
} {endcap_1 buf_2 dice_df_1 buf_2 dice_df_1 buf_2 dice_df_1 maj3_1 endcap_1}

# LOOKUP
test lookup-1 {a missing key is an error} -body {
    slice::spec no_such_key
} -returnCodes error -match glob -result {key "no_such_key" not known*}

test lookup-2 {a missing nested key is an error} -body {
    slice::spec tracks centres CLK
} -returnCodes error -match glob -result {key "CLK" not known*}

test bits-1 {tmr_slice_4 width in bits} {
    slice::spec bits
} 4

test well-clearance {clearances below a VPWR edge cover the overhang and the tap and diffusion rules} -body {
    set overhang [slice::spec well_edges vpwr_overhang]
    list [expr {round(1000 * ([slice::spec well_edges clear_of_vpwr_edge ptap] - $overhang))}] \
        [expr {round(1000 * ([slice::spec well_edges clear_of_vpwr_edge ndiff] - $overhang))}]
} -result {130 340}

cleanupTests
