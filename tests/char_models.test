package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases char]
set scratch [file join $root build tests char_models]
file delete -force $scratch
file mkdir $scratch
foreach file {settings cell ngspice pick models deck groups pool liberty} {
    source [file join $root char $file.tcl]
}
set kit $env(PDK_ROOT)
set combined [file join $kit sky130A libs.tech combined]

proc fails {script pattern} {
    if {![catch {uplevel 1 $script} message]} {
        return "no error"
    }
    if {![string match $pattern $message]} {
        return "wrong error: $message"
    }
    return failed
}

proc write {path text} {
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts $handle $text
    close $handle
}

# The file names a header includes, in order
proc included {lines} {
    lmap line $lines {
        if {![regexp {^\.include "(.+)"$} $line -> path]} continue
        file tail $path
    }
}

# A kit beside the real one: every file of the combined library linked,
# less those named.
proc partial_kit {name missing} {
    set root [file join $::scratch $name]
    set combined [file join $root sky130A libs.tech combined]
    file mkdir [file join $combined continuous] [file join $root sky130A libs.tech ngspice]
    file link -symbolic [file join $combined sky130.lib.spice] [file join $::combined sky130.lib.spice]
    file link -symbolic [file join $root sky130A libs.tech ngspice spinit] \
        [file join $::kit sky130A libs.tech ngspice spinit]
    foreach path [glob [file join $::combined continuous *.spice]] {
        if {[file tail $path] ni $missing} {
            file link -symbolic [file join $combined continuous [file tail $path]] $path
        }
    }
    return $root
}

# A copy of the characteriser with one cell of its own, so char.tcl runs
# from end to end under the scratch folder.
proc project {name cell netlist} {
    set root [file join $::scratch $name]
    file mkdir [file join $root char] [file join $root cells common] [file join $root cells $cell] \
        [file join $root build extracted] [file join $root build lef]
    foreach path [glob [file join $::root char *.tcl]] {
        file copy $path [file join $root char]
    }
    file copy [file join $::root cells common latch_char.tcl] [file join $root cells common]
    write [file join $root cells $cell char.tcl] "use ../common/latch_char.tcl\nstorage n0 IQ\nstorage n1 !IQ"
    file copy $netlist [file join $root build extracted $cell.spice]
    file copy [file join $::root lef ref_lat_1.lef] [file join $root build lef $cell.lef]
    return $root
}

# Exit status, the first line of the message and the Liberty files written
proc characterise {root cell {kit {}}} {
    if {$kit eq ""} {
        set kit $::kit
    }
    set status [catch {exec env JOBS=2 PDK_ROOT=$kit tclsh [file join $root char char.tcl] $cell 2>@1} output]
    list $status [lindex [split $output \n] 0] [glob -nocomplain -directory [file join $root build lib] *.lib]
}

# HEADER
test header-1 {the switches of the tt section and its FET files, nothing else} -body {
    set lines [models::header tt]
    list [lrange $lines 0 4] [included $lines] [llength $lines]
} -result {{{.param MC_MM_SWITCH=0} {.param MC_PR_SWITCH=0} {.param corner_factor=1} {.param process_mc_factor=1} {.param mismatch_factor=1}} {parameters_fet_tt.spice parameters_res_nom.spice parameters_cap_nom.spice models_global.spice models_fet.spice} 10}

test header-2 {the ss section brings the ss FET parameters} -body {
    included [models::header ss]
} -result {parameters_fet_ss.spice parameters_res_nom.spice parameters_cap_nom.spice models_global.spice models_fet.spice}

test header-3 {the characteriser's decks carry the header and no .lib line} -body {
    set corner [dict merge [dict get $corners ss] {name ss}]
    set lines [deck::header title [file join $cases two_latch.spice] $corner]
    list [expr {[lrange $lines 1 10] eq [models::header ss]}] [lsearch -all -regexp $lines {^\.lib\M}]
} -result {1 {}}

test header-4 {a corner the kit's library has no section for fails} -body {
    fails {models::header xx} "the kit's combined library has no section xx"
} -result failed

test header-5 {a model file missing from the kit fails, named} -body {
    set env(PDK_ROOT) [partial_kit no_fet {models_fet.spice}]
    fails {models::header tt} "cannot read model file */continuous/models_fet.spice"
} -cleanup {
    set env(PDK_ROOT) $kit
} -result failed

test header-6 {a section that includes none of a listed file fails} -body {
    set edited [file join $scratch no_section_file]
    file mkdir [file join $edited sky130A libs.tech combined]
    set handle [open [file join $combined sky130.lib.spice]]
    set text [read $handle]
    close $handle
    write [file join $edited sky130A libs.tech combined sky130.lib.spice] \
        [string map {".include continuous/parameters_cap_nom.spice" "* dropped"} $text]
    set env(PDK_ROOT) $edited
    fails {models::header tt} "the kit's section tt includes 0 files matching continuous/parameters_cap_*.spice, expected 1"
} -cleanup {
    set env(PDK_ROOT) $kit
} -result failed

test header-7 {without PDK_ROOT the header fails} -body {
    unset env(PDK_ROOT)
    fails {models::header tt} "PDK_ROOT is not set"
} -cleanup {
    set env(PDK_ROOT) $kit
} -result failed

# NGSPICE
test run-1 {ngspice stops on a device whose model the FET files lack} -body {
    set corner [dict merge [dict get $corners tt] {name tt}]
    set deck [join [concat [deck::header "diode cell" [file join $cases diode_lat_1.spice] $corner] \
        [list "xdut d gate q vpwr 0 diode_lat_1" "vd d 0 0" "vgate gate 0 1.8" "vpwr vpwr 0 1.8"] \
        [groups::control op]] \n]
    fails {pool::run [list [dict create folder [file join $scratch diode_op] deck $deck]] 1} \
        "*unknown subckt*sky130_fd_pr__diode_pw2nd_05v5*"
} -result failed

test run-2 {ngspice stops on a model file that is not there} -body {
    set deck [join [list "missing model file" ".include \"[file join $combined continuous models_none.spice]\"" \
        "r1 a 0 1" {*}[groups::control op]] \n]
    fails {pool::run [list [dict create folder [file join $scratch missing_include] deck $deck]] 1} \
        "*Could not find include file*models_none.spice*"
} -result failed

# CHARACTERISER
test char-1 {a cell with a device outside the FET files stops the characteriser, and no Liberty is written} -body {
    set project [project diode_project diode_lat_1 [file join $cases diode_lat_1.spice]]
    lassign [characterise $project diode_lat_1] status first libraries
    list $status [string match "char: build/char/tt/diode_lat_1/delay_D_Q: ngspice failed (*): Error: unknown subckt: *sky130_fd_pr__diode_pw2nd_05v5*" $first] $libraries
} -result {1 1 {}}

test char-2 {a model file missing from the kit stops the characteriser, and no Liberty is written} -body {
    set netlist [file join $root build extracted ref_lat_1.spice]
    if {![file exists $netlist]} {
        error "$netlist is missing; run make first"
    }
    set project [project kit_project ref_lat_1 $netlist]
    lassign [characterise $project ref_lat_1 [partial_kit kit_without_fet {models_fet.spice}]] status first libraries
    list $status [string match "char: cannot read model file */continuous/models_fet.spice" $first] $libraries
} -result {1 1 {}}

# FULL LIBRARY
# One delay point of dice_lat_1 at tt, both edges, with the FET files and with
# the kit's whole combined library. Every printed figure must be the same.
test full-1 {the whole library gives the figures of the FET files at one delay point} -body {
    set netlist [file join $root build extracted dice_lat_1.spice]
    if {![file exists $netlist]} {
        error "$netlist is missing; run make first"
    }
    cell::load dice_lat_1 [file join $root cells dice_lat_1 char.tcl]
    set corner [dict merge [dict get $corners tt] {name tt}]
    set saved [list $slews $loads]
    set slews {0.15}
    set loads {0.004}
    set arc [lindex [cell::get dice_lat_1 arcs] 0]
    set job [groups::delay dice_lat_1 $corner $arc $netlist [file join $scratch fet]]
    lassign $saved slews loads
    set header [models::header tt]
    set fet [dict get $job deck]
    set full [string map [list [join $header \n] ".lib \"[file join $combined sky130.lib.spice]\" tt"] $fet]
    if {$full eq $fet} {
        error "the deck holds no FET header to replace"
    }
    set logs [pool::run [list $job [dict replace $job folder [file join $scratch full] deck $full]] 2]
    set figures [lmap text $logs {ngspice::records $text}]
    list [dict get $arc from] [lmap record [lindex $figures 0] {lindex $record 0}] \
        [dict keys [lindex $figures 0 0 1]] [expr {[lindex $figures 0] eq [lindex $figures 1]}]
} -result {D {rise.0.0 fall.0.0} {delay slew charge_vpwr quiet_vpwr charge_vgnd quiet_vgnd} 1}

cleanupTests
