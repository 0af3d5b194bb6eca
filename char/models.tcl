namespace eval models {
    # Files of a corner's section in the kit's combined library, as globs.
    variable fets {
        continuous/parameters_fet_*.spice
        continuous/parameters_res_*.spice
        continuous/parameters_cap_*.spice
        continuous/models_global.spice
        continuous/models_fet.spice
    }
    # The kit's standard cells also use these, from the section's legacy file.
    variable cell_fets {
        */sky130_fd_pr__special_nfet_01v8__*.pm3.spice
        */sky130_fd_pr__special_nfet_01v8__mismatch.corner.spice
        */sky130_fd_pr__special_pfet_01v8_hvt__*.pm3.spice
        */sky130_fd_pr__special_pfet_01v8_hvt__mismatch.corner.spice
    }
}

proc models::combined {} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set"
    }
    file join $::env(PDK_ROOT) sky130A libs.tech combined
}

proc models::readable {path} {
    if {![file isfile $path] || ![file readable $path]} {
        error "cannot read model file $path"
    }
    return $path
}

proc models::contents {path} {
    set handle [open [readable $path]]
    set text [read $handle]
    close $handle
    return $text
}

# The .param lines and included files of one section of the combined
# library, each file as its path from the library's folder.
proc models::section {process} {
    set lines [split [contents [file join [combined] sky130.lib.spice]] \n]
    set begin [lsearch -regexp $lines "^\\.lib\\s+$process\\s*\$"]
    set end [lsearch -regexp $lines "^\\.endl\\s+$process\\s*\$"]
    if {$begin < 0 || $end < $begin} {
        error "the kit's combined library has no section $process"
    }
    set params {}
    set includes {}
    foreach line [lrange $lines $begin $end] {
        if {[regexp -nocase {^\.param\s} $line]} {
            lappend params [string trim $line]
        } elseif {[regexp -nocase {^\.include\s+"?([^"\s]+)"?} $line -> file]} {
            lappend includes $file
        }
    }
    list $params $includes
}

# Each pattern must name exactly one of the files.
proc models::pick {files patterns where} {
    set picked {}
    foreach pattern $patterns {
        set found [lsearch -all -inline -glob $files $pattern]
        if {[llength $found] != 1} {
            error "$where includes [llength $found] files matching $pattern, expected 1"
        }
        lappend picked [lindex $found 0]
    }
    return $picked
}

# HEADER
# The switches that a corner's section sets, and its FET model files in the
# section's order, in place of the whole library, which is slow to load. A
# device of any other kind then stops ngspice as an unknown subcircuit. With
# -cells the special FETs of the kit's standard cells come too, for decks that
# hold a kit cell.
proc models::header {process {option {}}} {
    variable fets
    variable cell_fets
    if {$option ni {{} -cells}} {
        error "unknown option $option"
    }
    lassign [section $process] params includes
    set files [lmap file [pick $includes $fets "the kit's section $process"] {
        file join [combined] $file
    }]
    if {$option eq "-cells"} {
        set legacy [lsearch -all -inline -regexp $includes {^corners/[^/]+\.spice$}]
        if {[llength $legacy] != 1} {
            error "the kit's section $process includes [llength $legacy] corner files, expected 1"
        }
        set path [file join [combined] [lindex $legacy 0]]
        set cell_files {}
        foreach line [split [contents $path] \n] {
            if {[regexp -nocase {^\.include\s+"?([^"\s]+)"?} $line -> file]} {
                lappend cell_files $file
            }
        }
        foreach file [pick $cell_files $cell_fets $path] {
            lappend files [file normalize [file join [file dirname $path] $file]]
        }
    }
    set lines $params
    foreach file $files {
        readable $file
        lappend lines ".include \"$file\""
    }
    return $lines
}
