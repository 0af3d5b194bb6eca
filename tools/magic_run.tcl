# Run as: MAGIC_SCRIPT=file magic -dnull -noconsole -rcfile RC tools/magic_run.tcl
# Magic keeps going after a script error and waits at its prompt, so the script
# runs under catch and the exit status carries the outcome.
if {![info exists ::env(MAGIC_SCRIPT)]} {
    puts stderr "magic_run: MAGIC_SCRIPT is not set"
    exit 2
}
if {[catch {source $::env(MAGIC_SCRIPT)} message]} {
    puts stderr "magic_run: $::env(MAGIC_SCRIPT): $message"
    puts stderr $::errorInfo
    exit 1
}
exit 0
