namespace eval audit {
    # Latches and flip-flops keep NMOS and PMOS in closed tap rings.
    variable storage_cells {dice_lat_1 dice_latr_1 dice_df_1 ref_lat_1}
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
    variable storage_cells
    set sweep [expr {[info commands ::sweep::names] ne "" && $cell in [::sweep::names]}]
    if {$sweep} {
        set base [file join $root build pcells]
        set command [list [python] [file join $root tools gds_audit.py] \
            [file join $base gds $cell.gds] $cell \
            --cdl [file join $base cdl $cell.cdl] --lef [file join $base lef $cell.lef]]
        set loops [::sweep::loops $cell]
        if {$loops} {
            lappend command --enclose --loops $loops
        }
        return $command
    }
    set command [list [python] [file join $root tools gds_audit.py] \
        [file join $root build gds $cell.gds] $cell \
        --cdl [file join $root cells $cell $cell.cdl] --lef [file join $root build lef $cell.lef]]
    if {$cell in $storage_cells} {
        lappend command --enclose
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
