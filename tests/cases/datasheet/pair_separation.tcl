# Stands in for tools/pair_separation.py in tests/datasheet.test, made up: prints the lines of the made-up GDS after its first.
# A line "exit N" makes it print the rest on stderr and exit with N.
lassign $argv path cell
set handle [open $path]
set lines [lrange [split [read $handle] \n] 1 end]
close $handle
set code 0
foreach line $lines {
    if {[regexp {^exit (\d+)$} $line -> code]} continue
    if {$code} {
        puts stderr $line
    } else {
        puts $line
    }
}
exit $code
