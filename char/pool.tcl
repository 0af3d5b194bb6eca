namespace eval pool {
    variable running 0
    variable finished [dict create]
    variable buffers
    array set buffers {}
}

proc pool::size {} {
    if {[info exists ::env(JOBS)] && $::env(JOBS) ne ""} {
        if {![string is integer -strict $::env(JOBS)] || $::env(JOBS) < 1} {
            error "JOBS=$::env(JOBS) is not a count"
        }
        return $::env(JOBS)
    }
    exec nproc
}

# Runs ngspice on every job's deck in the job's own folder, at most size at
# once, and returns each job's log text in the order given. A failed run is an
# error naming its log and its first problems.
proc pool::run {jobs size} {
    variable running 0
    variable finished [dict create]
    set index 0
    set total [llength $jobs]
    while {[dict size $finished] < $total} {
        while {$running < $size && $index < $total} {
            start $index [lindex $jobs $index]
            incr index
        }
        vwait pool::running
    }
    set logs {}
    set errors {}
    for {set n 0} {$n < $total} {incr n} {
        lassign [dict get $finished $n] status text
        set folder [dict get [lindex $jobs $n] folder]
        if {$status ne ""} {
            set problems [lrange [ngspice::log_problems $text] 0 2]
            set reason [expr {[llength $problems] ? ": [join $problems {; }]" : ""}]
            lappend errors "$folder: ngspice failed ($status)$reason; see $folder/deck.log"
        } elseif {[catch {ngspice::check_log $text} message]} {
            lappend errors "$folder: $message"
        }
        lappend logs $text
    }
    if {[llength $errors]} {
        error [join $errors \n]
    }
    return $logs
}

proc pool::start {index job} {
    variable running
    set folder [dict get $job folder]
    file delete -force $folder
    file mkdir $folder
    set handle [open [file join $folder deck.sp] w]
    puts $handle [dict get $job deck]
    close $handle
    # The kit's start-up file selects the model compatibility its models need;
    # ngspice reads it only as .spiceinit in the working folder.
    file copy [file join $::env(PDK_ROOT) sky130A libs.tech ngspice spinit] [file join $folder .spiceinit]
    set channel [open |[list sh -c {cd "$1" && exec ngspice -b deck.sp 2>&1} sh $folder] r]
    fconfigure $channel -blocking 0
    fileevent $channel readable [list pool::collect $index $channel $folder]
    incr running
    set pool::buffers($index) ""
}

proc pool::collect {index channel folder} {
    variable running
    variable finished
    variable buffers
    append buffers($index) [read $channel]
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set status ""
    if {[catch {close $channel} message]} {
        set status [string trim $message]
        if {$status eq ""} {
            set status "non-zero exit"
        }
    }
    set text $buffers($index)
    unset buffers($index)
    set handle [open [file join $folder deck.log] w]
    puts -nonewline $handle $text
    close $handle
    dict set finished $index [list $status $text]
    incr running -1
}
