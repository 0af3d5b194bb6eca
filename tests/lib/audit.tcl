namespace eval audit {
    # Latches and flip-flops keep NMOS and PMOS in closed tap rings. Each
    # storage cell's count of closed tap loops: dice_lat_1 has three rings
    # and two tap bars across the middle one.
    variable storage_pattern {^(dice_|ref_lat_)}
    variable loops {dice_lat_1 5}
}

proc audit::python {} {
    if {[info exists ::env(PYTHON_EXE)]} {
        return $::env(PYTHON_EXE)
    }
    return /opt/eda/bin/python3
}

# Cells of the library, as signoff/purlin.toml lists them.
proc audit::library_cells {root} {
    set handle [open [file join $root signoff purlin.toml]]
    set text [read $handle]
    close $handle
    if {![regexp {\[library\][^\[]*cells = \[([^\]]*)\]} $text -> list]} {
        error "no cells list under \[library\] in signoff/purlin.toml"
    }
    regexp -all -inline {[a-z0-9_]+} $list
}

# Audit command for a library cell or a sweep case, from the project root.
proc audit::command {root cell} {
    variable storage_pattern
    variable loops
    set sweep [expr {[info commands ::sweep::names] ne "" && $cell in [::sweep::names]}]
    if {$sweep} {
        set base [file join $root build pcells]
        set command [list [python] [file join $root tools gds_audit.py] \
            [file join $base gds $cell.gds] $cell \
            --cdl [file join $base cdl $cell.cdl] --lef [file join $base lef $cell.lef]]
        set case_loops [::sweep::loops $cell]
        if {$case_loops} {
            lappend command --enclose --loops $case_loops
        }
        return $command
    }
    set command [list [python] [file join $root tools gds_audit.py] \
        [file join $root build gds $cell.gds] $cell \
        --cdl [file join $root cells $cell $cell.cdl] --lef [file join $root build lef $cell.lef]]
    if {[regexp $storage_pattern $cell]} {
        if {![dict exists $loops $cell]} {
            error "audit: no count of closed tap loops for storage cell $cell"
        }
        lappend command --enclose --loops [dict get $loops $cell]
    }
    return $command
}

# "pass" when the audit passes, else everything it printed.
proc audit::run {root cell} {
    if {[catch {exec {*}[command $root $cell] 2>@1} output]} {
        return [regsub {\nchild process exited abnormally$} $output {}]
    }
    return pass
}
