namespace eval audit {
    # Latches and flip-flops keep NMOS and PMOS in closed tap rings. Each
    # storage cell's count of closed tap loops: three rings each, with two tap
    # bars across the middle one of dice_lat_1 and one across that of ref_lat_1.
    variable storage_pattern {^(dice_|ref_lat_)}
    variable loops {dice_lat_1 5 ref_lat_1 4}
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
    if {[info commands ::sweep::names] ne "" && $cell in [::sweep::names]} {
        set base [file join $root build pcells]
        set cdl [file join $base cdl $cell.cdl]
        set count [::sweep::loops $cell]
    } else {
        set base [file join $root build]
        set cdl [file join $root cells $cell $cell.cdl]
        set count 0
        if {[regexp $storage_pattern $cell]} {
            if {![dict exists $loops $cell]} {
                error "audit: no count of closed tap loops for storage cell $cell"
            }
            set count [dict get $loops $cell]
        }
    }
    set command [list [python] [file join $root tools gds_audit.py] [file join $base gds $cell.gds] $cell \
        --cdl $cdl --lef [file join $base lef $cell.lef]]
    if {$count} {
        lappend command --enclose --loops $count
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
