package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set python /opt/eda/bin/python3
if {[info exists ::env(PYTHON_EXE)]} {
    set python $::env(PYTHON_EXE)
}
set tool [file join $root tools gds_audit.py]
set cases [file join $root tests cases gds_audit]
set scratch [file join $root build tests gds_audit]
file delete -force $scratch
file mkdir $scratch

# HELPERS
# A GDS from base.txt with tagged lines replaced, dropped (empty) or added
# (a tag that base.txt does not have).
proc build {name {edits {}}} {
    set handle [open [file join $::cases base.txt]]
    set lines {}
    foreach line [split [read $handle] \n] {
        set tag [string trim [lindex [split $line #] 1]]
        if {$tag ne "" && [dict exists $edits $tag]} {
            lappend lines [dict get $edits $tag]
            dict unset edits $tag
        } else {
            lappend lines $line
        }
    }
    close $handle
    set recipe [file join $::scratch $name.txt]
    set handle [open $recipe w]
    puts $handle [join [concat $lines [dict values $edits]] \n]
    close $handle
    set gds [file join $::scratch $name.gds]
    exec $::python [file join $::root tests lib gds_recipe.py] $recipe $gds audit_cell
    return $gds
}

# A scratch copy of base.lef with string replacements.
proc lef {name replacements} {
    set handle [open [file join $::cases base.lef]]
    set text [string map $replacements [read $handle]]
    close $handle
    set path [file join $::scratch $name.lef]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

proc write {name text} {
    set path [file join $::scratch $name]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

# Exit code and output lines of one run, the lines cut to those of one rule
# when a rule is given. On a non-zero exit, exec adds a line of its own,
# which is removed.
proc audit {rule gds args} {
    set command [list $::python $::tool $gds audit_cell \
        --cdl [file join $::cases base.cdl] --lef [file join $::cases base.lef] {*}$args]
    set status [catch {exec {*}$command 2>@1} output options]
    set code 0
    if {$status} {
        lassign [dict get $options -errorcode] kind pid code
        if {$kind ne "CHILDSTATUS"} {
            return -code error $output
        }
        set output [regsub {\nchild process exited abnormally$} $output {}]
    }
    set lines [split $output \n]
    if {$rule ne ""} {
        set lines [lsearch -all -inline -glob $lines "gds_audit: audit_cell: $rule: *"]
    }
    list $code {*}$lines
}

# CLEAN CELL
test clean-1 {every rule passes on the base cell} {
    audit {} [build base] --enclose --loops 2
} [list 0 \
    {gds_audit: audit_cell: layers: pass (27 shapes on 17 layer/datatype pairs, all named in sky130A.lyp)} \
    {gds_audit: audit_cell: cuts: pass (1 licon1, 1 mcon, 1 via, 1 via2, 0 via3, 0 via4)} \
    {gds_audit: audit_cell: pins: pass (2 CDL ports on labelled pin shapes, 1 internal labels)} \
    {gds_audit: audit_cell: lef: pass (2 LEF pins equal their pin shapes)} \
    {gds_audit: audit_cell: rings: pass (2 hole(s) in the tap region, 1 NMOS enclosed by ptap, 1 PMOS enclosed by ntap)}]

# LAYERS
test layers-1 {shape on 68/21, which the lyp does not name} {
    audit layers [build unnamed {stray {68/21 3.000 1.000 3.200 1.200}}]
} {1 {gds_audit: audit_cell: layers: 68/21 at (3.000, 1.000): 1 shape(s) on a layer/datatype that sky130A.lyp does not name}}

test layers-2 {label text on 68/21} {
    audit layers [build unnamed_text {stray {TEXT 68/21 3.100 1.100 X}}]
} {1 {gds_audit: audit_cell: layers: 68/21 at (3.100, 1.100): 1 shape(s) on a layer/datatype that sky130A.lyp does not name}}

# CUTS
test cuts-1 {mcon 0.005 um over size} {
    audit cuts [build mcon_wide {mcon {67/44 1.200 1.100 1.375 1.275}}]
} {1 {gds_audit: audit_cell: cuts: 67/44 at (1.200, 1.100): mcon is 0.175 x 0.175 um, Magic writes a 0.170 um square}}

test cuts-2 {met1 landing 0.005 um short of the mcon} {
    audit cuts [build mcon_short {met1 {68/20 1.205 1.000 1.600 1.500}}]
} {1 {gds_audit: audit_cell: cuts: 67/44 at (1.200, 1.100): mcon is not inside its landing on 68/20}}

test cuts-3 {licon lands on diffusion and poly together} {
    audit cuts [build licon_split {ndiff {65/20 1.285 1.000 3.000 1.500} licon_poly {66/20 1.100 1.000 1.285 1.300}}]
} {0 {gds_audit: audit_cell: cuts: pass (1 licon1, 1 mcon, 1 via, 1 via2, 0 via3, 0 via4)}}

test cuts-4 {via2 without met3 above} {
    audit cuts [build via2_bare {met3 {}}]
} {1 {gds_audit: audit_cell: cuts: 69/44 at (1.200, 2.500): via2 is not inside its landing on 70/20}}

# PINS
test pins-1 {pin shape 0.005 um past its drawing} {
    audit pins [build pin_past {pin_a {69/16 1.000 2.800 1.700 3.005}}]
} {1 {gds_audit: audit_cell: pins: 69/16 at (1.000, 3.000): pin A reaches outside its met2 drawing (69/20)}}

test pins-2 {label text and metal but no pin shape, a label not made a port} {
    audit pins [build not_port {pin_a {}}]
} {1 {gds_audit: audit_cell: pins: 69/5 at (1.350, 2.900): A label is on no 69/16 pin shape (the label was not made a port)}}

test pins-3 {pin shape with no label} {
    audit pins [build unlabelled {met1_pin {68/16 1.100 1.000 1.200 1.100}}]
} {1 {gds_audit: audit_cell: pins: 68/16 at (1.100, 1.000): pin shape has no label on 68/5}}

test pins-4 {pin shape whose label is no CDL port} {
    audit pins [build stray_pin {met1_pin {68/16 1.100 1.000 1.200 1.100} met1_label {TEXT 68/5 1.150 1.050 B}}]
} {1 {gds_audit: audit_cell: pins: 68/16 at (1.100, 1.000): pin B is not a port of the CDL subckt}}

test pins-5 {CDL port with no label at all} {
    audit pins [build no_label {label_vgnd {}}]
} {1 {gds_audit: audit_cell: pins: */5: no label for CDL port VGND} {gds_audit: audit_cell: pins: 67/16 at (0.000, 0.000): pin shape has no label on 67/5}}

# LEF
test lef-1 {RECT 0.005 um off its pin shape} {
    audit lef [build base] --lef [lef rect_off {"1.000 2.800 1.700 3.000" "1.000 2.800 1.705 3.000"}]
} {1 {gds_audit: audit_cell: lef: 69/16 at (1.700, 2.800): PIN A met2: LEF RECTs cover area with no pin shape}}

test lef-2 {LEF pin missing} {
    audit lef [build base] --lef [file join $cases missing_pin.lef]
} {1 {gds_audit: audit_cell: lef: 67/16 at (0.000, 0.000): pin VGND has no PIN in the LEF}}

test lef-3 {LEF pin extra} {
    audit lef [build base] --lef [file join $cases extra_pin.lef]
} {1 {gds_audit: audit_cell: lef: 68/16 at (3.000, 1.000): LEF PIN B has no GDS pin shape}}

# Magic writes RECTs in the cell's own frame and ORIGIN only moves the
# placement point, so the RECTs are compared as they are.
test lef-4 {non-zero ORIGIN} {
    audit lef [build base] --lef [lef origin {"ORIGIN 0.000 0.000" "ORIGIN 0.500 0.300"}]
} {0 {gds_audit: audit_cell: lef: pass (2 LEF pins equal their pin shapes)}}

test lef-5 {poly pin is noted and not compared} {
    audit lef [build poly_pin {poly_pin {66/16 2.400 0.700 2.600 1.800} poly_label {TEXT 66/5 2.500 1.700 P}}] \
        --cdl [file join $cases poly_port.cdl]
} {0 {gds_audit: audit_cell: lef: pass (2 LEF pins equal their pin shapes; poly pin P not compared)}}

# RINGS
test rings-1 {ptap ring with a 0.005 um gap} {
    audit rings [build ring_gap {ptap_right {65/44 3.700 0.000 4.000 2.195}}] --enclose
} {1 {gds_audit: audit_cell: rings: 65/20 at (1.000, 1.000): NMOS diffusion is not inside a closed ptap (65/44) ring}}

test rings-4 {ptap ring closed only where two sides meet at a corner} {
    audit rings [build ring_corner {ptap_top {65/44 0.000 2.200 3.700 2.500} ptap_right {65/44 3.700 0.000 4.000 2.200}}] --enclose
} {1 {gds_audit: audit_cell: rings: 65/20 at (1.000, 1.000): NMOS diffusion is not inside a closed ptap (65/44) ring}}

test rings-2 {--loops 2 on a one-hole ring} {
    audit rings [build one_ring {ntap_bottom {} ntap_top {} ntap_left {} ntap_right {}}] --loops 2
} {1 {gds_audit: audit_cell: rings: 65/44 at (0.000, 0.000): merged tap region has 1 hole(s), expected 2}}

test rings-3 {nwell pulled back off the PMOS} {
    audit rings [build wrong_well {nwell {64/20 0.000 5.000 4.000 6.000}}] --enclose
} {1 {gds_audit: audit_cell: rings: 65/20 at (1.000, 4.000): NMOS diffusion is not inside a closed ptap (65/44) ring}}

# INPUT FILES
test input-1 {missing GDS file} {
    audit {} [file join $scratch absent.gds]
} [list 2 "gds_audit: audit_cell: no GDS file [file join $scratch absent.gds]"]

test input-2 {empty GDS file} {
    audit {} [write empty.gds ""]
} [list 2 "gds_audit: audit_cell: cannot read [file join $scratch empty.gds] as GDS: empty file"]

test input-3 {text in place of GDS} {
    audit {} [write garbled.gds "65/20 0 0 1 1\n"]
} [list 2 "gds_audit: audit_cell: cannot read [file join $scratch garbled.gds] as GDS: no GDS header record"]

test input-4 {truncated GDS} -body {
    set handle [open [build base] rb]
    set head [read $handle 300]
    close $handle
    set path [file join $scratch truncated.gds]
    set handle [open $path wb]
    puts -nonewline $handle $head
    close $handle
    audit {} $path
} -match glob -result {2 {gds_audit: audit_cell: cannot read */truncated.gds as GDS: Unexpected end-of-file*}}

test input-5 {no cell of that name in the GDS} -body {
    set gds [file join $scratch other_cell.gds]
    exec $python [file join $root tests lib gds_recipe.py] [file join $cases base.txt] $gds other_cell
    audit {} $gds
} -result [list 2 "gds_audit: audit_cell: no cell audit_cell in [file join $scratch other_cell.gds]"]

test input-6 {missing CDL} {
    audit {} [build base] --cdl [file join $scratch absent.cdl]
} [list 2 "gds_audit: audit_cell: cannot read CDL [file join $scratch absent.cdl]: No such file or directory"]

test input-7 {CDL without the subckt} {
    audit {} [build base] --cdl [file join $cases other.cdl]
} [list 2 "gds_audit: audit_cell: no .subckt audit_cell in CDL [file join $cases other.cdl]"]

test input-8 {missing LEF} {
    audit {} [build base] --lef [file join $scratch absent.lef]
} [list 2 "gds_audit: audit_cell: cannot read LEF [file join $scratch absent.lef]: No such file or directory"]

test input-9 {empty LEF} {
    audit {} [build base] --lef [write empty.lef ""]
} [list 2 "gds_audit: audit_cell: empty LEF [file join $scratch empty.lef]"]

test input-10 {LEF with a RECT that has no semicolon} {
    audit {} [build base] --lef [file join $cases garbled.lef]
} [list 2 "gds_audit: audit_cell: cannot parse LEF [file join $cases garbled.lef] line 13: RECT statement has no closing ;"]

test input-11 {LEF without the macro} {
    audit {} [build base] --lef [lef other_macro {audit_cell other_cell}]
} [list 2 "gds_audit: audit_cell: no MACRO audit_cell in LEF [file join $scratch other_macro.lef]"]

test input-12 {no layer list under PDK_ROOT} -setup {
    set saved [array get ::env PDK_ROOT]
    set ::env(PDK_ROOT) $scratch
} -body {
    audit {} [build base]
} -cleanup {
    unset ::env(PDK_ROOT)
    array set ::env $saved
} -result [list 2 "gds_audit: audit_cell: cannot read layer list [file join $scratch sky130A libs.tech klayout tech sky130A.lyp]: No such file or directory"]

# MAGIC OUTPUT
# Cut sizes and tap loops as Magic writes them for the latch. Its pins and
# LEF are left to the audit of every library cell.
set latch [file join $root build gds dice_lat_1.gds]
testConstraint built [file exists $latch]

test magic-1 {layers, cuts and rings on the built latch} -constraints built -body {
    set status [catch {exec $python $tool $latch dice_lat_1 --enclose --loops 5 \
        --cdl [file join $root cells dice_lat_1 dice_lat_1.cdl] \
        --lef [file join $root build lef dice_lat_1.lef]} output]
    lsearch -all -inline -regexp [split $output \n] {: (layers|cuts|rings): }
} -match glob -result {{gds_audit: dice_lat_1: layers: pass (*)} {gds_audit: dice_lat_1: cuts: pass (*)} {gds_audit: dice_lat_1: rings: pass (5 hole(s) in the tap region, *)}}

file delete -force $scratch

# The exit status tells a caller whether a case failed.
proc ::tcltest::cleanupTestsHook {} {
    variable numTests
    set ::failed_cases $numTests(Failed)
}
cleanupTests
exit [expr {$failed_cases > 0}]
