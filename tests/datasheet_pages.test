package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases datasheet_pages]
set scratch [file join $root build tests datasheet_pages]
file mkdir $scratch

source [file join $root tools datasheet_pages.tcl]

proc case_render {name} {
    render [file join $::cases $name.rst] [file join $::scratch $name.pdf] $::style
}

# PDFINFO REPORT
test count-1 {one page} -body {
    page_count "Producer:        ReportLab PDF Library\nPages:           1\nEncrypted:       no"
} -result 1

test count-2 {two pages are counted, not rounded down} -body {
    page_count "Pages:           2\n"
} -result 2

test count-3 {a report without a page count fails} -body {
    page_count "Producer:        ReportLab PDF Library\n"
} -returnCodes error -result {pdfinfo gave 0 Pages lines}

test count-4 {a garbled page count fails} -body {
    page_count "Pages:           one\n"
} -returnCodes error -result {pdfinfo gave an unreadable page count: one}

test count-5 {a page count of zero fails} -body {
    page_count "Pages:           0\n"
} -returnCodes error -result {pdfinfo gave an unreadable page count: 0}

test count-6 {two page counts fail} -body {
    page_count "Pages: 1\nPages: 2\n"
} -returnCodes error -result {pdfinfo gave 2 Pages lines}

# RENDERING
test render-1 {a short page renders on one page} -body {
    case_render short
} -result 1

test render-2 {a long page renders on more than one} -body {
    expr {[case_render long] > 1}
} -result 1

test render-3 {a malformed table fails though rst2pdf exits 0} -body {
    case_render malformed
} -returnCodes error -match glob -result {rst2pdf reported: *Malformed table.}

test render-4 {a missing page fails} -body {
    case_render absent
} -returnCodes error -match glob -result {cannot read */absent.rst}

test render-5 {without rst2pdf on PATH the check fails} -body {
    set saved $::env(PATH)
    set ::env(PATH) /nonexistent
    auto_reset
    catch {case_render short} message
    set ::env(PATH) $saved
    auto_reset
    set message
} -result {rst2pdf is not on PATH}

# COMMAND
test command-1 {a page over one sheet exits non-zero} -body {
    file mkdir [file join $scratch doc datasheets]
    file copy -force [file join $cases long.rst] [file join $scratch doc datasheets long.rst]
    file copy -force $style [file join $scratch doc datasheets style.yaml]
    file mkdir [file join $scratch tools]
    file copy -force [file join $root tools datasheet_pages.tcl] [file join $scratch tools datasheet_pages.tcl]
    list [catch {exec tclsh [file join $scratch tools datasheet_pages.tcl] long 2>@1} message] $message
} -match glob -result {1 {datasheet_pages: doc/datasheets/long.rst renders on * pages (build/datasheets/long.pdf), not one*}}

cleanupTests
