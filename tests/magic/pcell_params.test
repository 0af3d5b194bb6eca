# Magic's own command line would reach tcltest as options.
set ::argv {}
package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root pcell pcell.tcl]
load pcell_params_scratch -force

proc fresh {name} {
    load $name -force
}

proc drc_errors {} {
    select top cell
    drc style drc(full)
    drc check
    drc catchup
    set count [drc list count total]
    if {$count} {puts [drc listall why]}
    return $count
}

# FET
test fet-width-1 {nfet one grid step under 0.42 um is refused} -body {
    pcell::fet -device nfet_01v8 -w 0.415 -l 0.15
} -returnCodes error -match glob -result {*-w = 0.415 is below 0.42*}

test fet-width-2 {nfet at 0.42 um is drawn} -body {
    dict get [pcell::fet -device nfet_01v8 -w 0.42 -l 0.15] diff
} -result {0.000 0.000 0.680 0.420}

test fet-width-3 {pfet_01v8_hvt one grid step under 0.42 um is refused} -body {
    pcell::fet -device pfet_01v8_hvt -w 0.415 -l 0.35
} -returnCodes error -match glob -result {*-w = 0.415 is below 0.42*}

test fet-width-4 {a missing width names the parameter} -body {
    pcell::fet -device nfet_01v8 -l 0.15
} -returnCodes error -result {pcell::fet: missing parameter -w}

test fet-width-5 {a garbled width names the parameter} -body {
    pcell::fet -device nfet_01v8 -w 0.4x2 -l 0.15
} -returnCodes error -result {pcell: parameter -w is not a number: '0.4x2'}

test fet-width-6 {a width off the 5 nm grid is refused} -body {
    pcell::fet -device nfet_01v8 -w 0.4213 -l 0.15
} -returnCodes error -match glob -result {*-w = 0.4213 is off the 0.005 um grid*}

test fet-length-1 {a length one grid step under poly.1a is refused} -body {
    pcell::fet -device nfet_01v8 -w 0.42 -l 0.145
} -returnCodes error -match glob -result {*-l = 0.145 is below 0.15*}

test fet-length-2 {a length list must have one entry per finger} -body {
    pcell::fet -device nfet_01v8 -w 0.42 -l {0.15 0.18} -fingers 3
} -returnCodes error -result {pcell::fet: parameter -l has 2 values for 3 fingers}

test fet-fingers-1 {zero fingers are refused} -body {
    pcell::fet -device nfet_01v8 -w 0.42 -l 0.15 -fingers 0
} -returnCodes error -match glob -result {*-fingers must be a whole number of at least 1: '0'}

test fet-fingers-2 {a garbled finger count is refused} -body {
    pcell::fet -device nfet_01v8 -w 0.42 -l 0.15 -fingers 2.5
} -returnCodes error -match glob -result {*-fingers must be a whole number of at least 1: '2.5'}

test fet-fingers-3 {one finger is drawn with two contacted regions} -body {
    dict size [dict get [pcell::fet -device nfet_01v8 -w 0.42 -l 0.15 -fingers 1] sd]
} -result 2

test fet-device-1 {an unknown device is refused} -body {
    pcell::fet -device bogus_fet -w 0.42 -l 0.15
} -returnCodes error -result {pcell::fet: unknown -device 'bogus_fet'}

test fet-device-2 {an unknown parameter is refused} -body {
    pcell::fet -device nfet_01v8 -w 0.42 -l 0.15 -width 1
} -returnCodes error -result {pcell::fet: unknown parameter -width}

test fet-device-3 {parameters without values are refused} -body {
    pcell::fet -device nfet_01v8 -w
} -returnCodes error -result {pcell::fet: parameters must come in -name value pairs}

# TAP AND RING
test tap-kind-1 {an unknown tap kind is refused} -body {
    pcell::tap -kind mtap -w 1 -h 0.41
} -returnCodes error -result {pcell::tap: unknown -kind 'mtap'}

test tap-size-1 {a tap one grid step under the contacted width is refused} -body {
    pcell::tap -kind ptap -w 1 -h 0.285
} -returnCodes error -match glob -result {*-h = 0.285 is below 0.29*}

test tap-size-2 {a tap at the contacted width is drawn} -body {
    dict get [pcell::tap -kind ptap -w 1 -h 0.29] diff
} -result {0.000 0.000 1.000 0.290}

test ring-kind-1 {an unknown ring kind is refused} -body {
    pcell::ring -kind nokit -inner_w 2 -inner_h 2
} -returnCodes error -result {pcell::ring: unknown -kind 'nokit'}

test ring-size-1 {an opening under the diffusion spacing is refused} -body {
    pcell::ring -kind ptap -inner_w 0.265 -inner_h 2
} -returnCodes error -match glob -result {*-inner_w = 0.265 is below 0.27*}

test ring-bar-1 {a bar one grid step too close to the ring is refused} -body {
    pcell::ring -kind ntap -at {1 1} -inner_w 2 -inner_h 2 -bars 1.265
} -returnCodes error -result {pcell::ring: bar at y = 1.265 leaves less than 0.27 to the ring}

test ring-bar-2 {a bar one grid step too close to the top side is refused} -body {
    pcell::ring -kind ntap -at {1 1} -inner_w 2 -inner_h 2 -bars 2.445
} -returnCodes error -result {pcell::ring: bar at y = 2.445 leaves less than 0.27 to the ring}

test ring-bar-3 {a garbled bar position is refused} -body {
    pcell::ring -kind ntap -at {1 1} -inner_w 2 -inner_h 2 -bars 1.5x
} -returnCodes error -result {pcell: parameter -bars is not a number: '1.5x'}

# VIA STACK
test via-span-1 {an unknown bottom cut is refused} -body {
    pcell::via_stack -from via3 -to via2
} -returnCodes error -result {pcell::via_stack: unknown -from 'via3'}

test via-span-2 {a top below the bottom is refused} -body {
    pcell::via_stack -from via1 -to mcon
} -returnCodes error -result {pcell::via_stack: -to 'mcon' lies below -from 'via1'}

test via-span-3 {licon1 to via2 lands every level} -body {
    lsort [dict keys [pcell::via_stack -from licon1 -to via2 -at {10 10}]]
} -result {li licon1 m1 m2 m3 mcon poly via1 via2}

# DRAWN RULES
test drc-1 {a two-finger nfet in a closed ptap ring is free of Magic errors} -setup {
    fresh drc_nfet
} -body {
    pcell::ring -kind ptap -at {0.29 0.29} -inner_w 2.0 -inner_h 2.6
    pcell::fet -device nfet_01v8 -w 0.65 -l 0.15 -fingers 2 -gates separate -gate_side alternate -at {0.66 1.0}
    drc_errors
} -result 0

test drc-2 {a three-finger joined pfet_01v8_hvt in a closed ntap ring is free of Magic errors} -setup {
    fresh drc_pfet
} -body {
    pcell::ring -kind ntap -at {0.47 0.47} -inner_w 3.0 -inner_h 2.6
    pcell::fet -device pfet_01v8_hvt -w 1.0 -l 0.35 -fingers 3 -at {0.8 0.9}
    drc_errors
} -result 0

test drc-3 {an ntap ring with a bar across it is free of Magic errors} -setup {
    fresh drc_bar
} -body {
    pcell::ring -kind ntap -at {0.47 0.47} -inner_w 3.0 -inner_h 3.0 -bars 1.0
    pcell::fet -device pfet_01v8_hvt -w 0.42 -l 0.35 -fingers 2 -gates separate -gate_side alternate -at {1.0 1.95}
    drc_errors
} -result 0

test drc-4 {a stack from licon1 to via2 is free of Magic errors} -setup {
    fresh drc_stack
} -body {
    pcell::via_stack -from licon1 -to via2 -at {2 2}
    drc_errors
} -result 0

test drc-5 {a wide stack from mcon to via1 is free of Magic errors} -setup {
    fresh drc_wide_stack
} -body {
    pcell::via_stack -from mcon -to via1 -w 0.8 -h 0.5 -at {2 2}
    drc_errors
} -result 0

cleanupTests
