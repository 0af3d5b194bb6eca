package require Tcl 8.6

set root [file dirname [file dirname [file normalize [info script]]]]
set style [file join $root doc datasheets style.yaml]

proc fail {message} {
    puts stderr "datasheet_pages: $message"
    exit 1
}

# The page count from pdfinfo's report, which must hold it exactly once.
proc page_count {text} {
    set counts [regexp -all -inline -line {^Pages:\s*(.*)$} $text]
    if {[llength $counts] != 2} {
        error "pdfinfo gave [expr {[llength $counts] / 2}] Pages lines"
    }
    set count [string trim [lindex $counts 1]]
    if {![string is integer -strict $count] || $count < 1} {
        error "pdfinfo gave an unreadable page count: $count"
    }
    return $count
}

# Renders one page of reStructuredText and returns its page count.
proc render {page pdf style} {
    foreach tool {rst2pdf pdfinfo} {
        if {[auto_execok $tool] eq ""} {
            error "$tool is not on PATH"
        }
    }
    if {![file readable $page]} {
        error "cannot read $page"
    }
    file mkdir [file dirname $pdf]
    file delete $pdf
    # rst2pdf exits 0 on a malformed table and only prints the docutils
    # message, so any output fails.
    set said [exec rst2pdf -s $style $page -o $pdf 2>@1]
    if {[string trim $said] ne ""} {
        error "rst2pdf reported: [lindex [split [string trim $said] \n] 0]"
    }
    page_count [exec pdfinfo $pdf]
}

# Tests source this file for its procs and stop here.
if {[file normalize [info script]] ne [file normalize $::argv0]} {
    return
}

if {![llength $argv]} {
    fail "usage: tclsh tools/datasheet_pages.tcl CELL ..."
}
foreach cell $argv {
    set page [file join $root doc datasheets $cell.rst]
    set pdf [file join $root build datasheets $cell.pdf]
    if {[catch {render $page $pdf $style} pages]} {
        fail "doc/datasheets/$cell.rst: $pages"
    }
    if {$pages != 1} {
        fail "doc/datasheets/$cell.rst renders on $pages pages (build/datasheets/$cell.pdf), not one"
    }
    puts "datasheet_pages: doc/datasheets/$cell.rst renders on one page"
}
