package require Tcl 8.6

# SETUP
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root char ngspice.tcl]
source [file join $root char models.tcl]
source [file join $root tools text.tcl]
set bench [file join $root benches length_study.sp]
set build [file join $root build length_study]
set command "tclsh tools/length_study.tcl"

set corners {tt 25 ss 100 ff 125}
set devices {nfet_01v8 pfet_01v8_hvt}
set instances {nfet_01v8 xnfet pfet_01v8_hvt xpfet}
set lengths {0.15 0.17 0.18 0.19 0.25 0.34 0.35 0.36 0.38 0.4 0.45 0.5 1.0}
set width 0.42

proc fail {message} {
    puts stderr "length_study: $message"
    exit 1
}

proc near {a b} {
    expr {abs($a - $b) <= 1e-9 * max(abs($a), abs($b))}
}

# Whole amperes to picoamperes, 3 significant digits
proc picoamps {amps} {
    number::figure [expr {$amps * 1e12}]
}

# PER-CORNER DECK
# The bench's .lib line gives way to the corner's FET model files.
proc corner_deck {deck corner temperature} {
    global command
    set out [list "length study, corner $corner at $temperature C, written by $command from benches/length_study.sp"]
    set library_lines 0
    set temp_lines 0
    foreach line [lrange $deck 1 end] {
        if {[regexp {^\.lib\s+\S+/sky130\.lib\.spice\s+\S+\s*$} $line]} {
            if {[catch {models::header $corner} models]} {
                fail $models
            }
            lappend out {*}$models
            incr library_lines
            continue
        } elseif {[regexp {^\.temp\s} $line]} {
            set line ".temp $temperature"
            incr temp_lines
        }
        lappend out $line
    }
    if {$library_lines != 1 || $temp_lines != 1} {
        fail "benches/length_study.sp needs exactly one combined .lib line and one .temp line"
    }
    join $out \n
}

# CHECK BLOCKS
# The deck runs the BSIM4 parameter check in marked blocks. Remarks there are
# recorded against the device under check. A fatal remark aborts that op, so its
# follow-on messages are expected inside a block and nowhere else.
proc read_checks {lines corner} {
    global instances
    set checks [dict create]
    set block ""
    set model ""
    foreach line $lines {
        if {[regexp {^check begin (\S+) (\S+)$} $line -> device length]} {
            if {$block ne ""} {
                fail "check block for [lindex $block 0] L = [lindex $block 1] not closed at corner $corner"
            }
            if {[dict exists $checks $device $length]} {
                fail "second check block for $device L = $length at corner $corner"
            }
            set block [list $device $length]
            set model ""
            set ran 0
            dict set checks $device $length [dict create fatal 0 remarks {}]
            continue
        }
        if {[regexp {^check end (\S+) (\S+)$} $line -> device length]} {
            if {$block ne [list $device $length]} {
                fail "unmatched check end for $device L = $length at corner $corner"
            }
            # A passing check prints nothing, so only a finished op, or the
            # refusal that stopped it, shows that the check ran.
            if {!$ran && ![dict get $checks $device $length fatal]} {
                fail "check block for $device L = $length at corner $corner ran no op"
            }
            set block ""
            continue
        }
        if {$block eq ""} {
            continue
        }
        lassign $block device length
        if {[string match "No. of Data Rows*" $line]} {
            set ran 1
        }
        if {[regexp {^Checking parameters for BSIM \S+ model ([^:\s]+):} $line -> owner]} {
            set model $owner
            if {$owner ne [dict get $instances $device]} {
                fail "BSIM4 check remark on $owner while checking $device L = $length at corner $corner"
            }
        } elseif {[regexp {^(Warning|Fatal): (.*)$} $line -> level remark]} {
            if {$model eq ""} {
                fail "unattributed check remark at corner $corner: $line"
            }
            dict with checks $device $length {
                lappend remarks [string trimright [string trim $remark] .]
                if {$level eq "Fatal"} {
                    set fatal 1
                }
            }
        }
    }
    if {$block ne ""} {
        fail "check block for [lindex $block 0] L = [lindex $block 1] not closed at corner $corner"
    }
    return $checks
}

# LOG SCAN
# ngspice -b exits 0 after a failed reset or analysis, so the log is the only
# reliable record. Remarks inside check blocks, and the abort that follows a
# fatal one, are expected there and nowhere else.
proc log_problems {lines} {
    set problems {}
    set inside 0
    set aborting 0
    set instance ""
    foreach line $lines {
        if {[regexp {^check begin } $line]} {
            set inside 1
            set aborting 0
            continue
        }
        if {[regexp {^check end } $line]} {
            set inside 0
            continue
        }
        if {$inside} {
            if {[regexp {^(Checking parameters for BSIM|Warning: |Fatal: )} $line]} {
                continue
            }
            if {[regexp {^Fatal error: detected during BSIM\S+ parameter checking} $line]} {
                set aborting 1
                continue
            }
            if {$aborting && [regexp {^(\s+model \S+ of device instance \S+|doAnalyses: .*|op simulation\(s\) aborted)\s*$} $line]} {
                continue
            }
        }
        if {[regexp {^\s*m\.\S+\.msky130_fd_pr__(\S+)\s.*\sl=\s*(\S+)\s+w=\s*(\S+)} $line -> device length width]} {
            set instance [format "%s at L = %g um, W = %g um" $device $length $width]
        } elseif {[regexp -nocase {could not find a valid modelname} $line]} {
            lappend problems "no model bin for $instance"
        } elseif {[llength [ngspice::log_problems $line]] || [regexp -nocase {\m(error|warning|fatal|abort\w*)\M} $line]} {
            lappend problems [string trim $line]
        }
    }

    set unique {}
    foreach problem $problems {
        if {$problem ni $unique} {
            lappend unique $problem
        }
    }
    return $unique
}

# LOG PARSING
proc read_log {path corner} {
    global devices lengths width
    set lines [split [read_text $path] \n]
    set checks [read_checks $lines $corner]

    set results [dict create]
    set current ""
    foreach line $lines {
        if {[regexp {^ioff\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$} $line -> device length used amps gidl]} {
            foreach value [list $length $used $amps $gidl] {
                if {![number::valid $value] || $value < 0} {
                    fail "unparsable value '$value' at corner $corner: $line"
                }
            }
            if {[dict exists $results $device $length]} {
                fail "duplicate result for $device L = $length at corner $corner"
            }
            if {![near $used [expr {$length * 1e-6}]]} {
                fail "$device simulated at L = $used m instead of $length um at corner $corner"
            }
            if {$amps <= 0} {
                fail "$device L = $length off-current is $amps at corner $corner"
            }
            dict set results $device $length [dict create amps $amps gidl $gidl]
            set current [list $device $length]
        } elseif {$current ne "" && [regexp {^\s*(lmin|lmax|wmin|wmax)\s+(\S+)\s*$} $line -> key value]} {
            if {![number::valid $value] || $value < 0} {
                fail "unparsable bin limit '$value' at corner $corner: $line"
            }
            dict set results {*}$current $key $value
        }
    }

    # every point measured, checked and binned
    foreach device $devices {
        foreach length $lengths {
            if {![dict exists $results $device $length]} {
                fail "no off-current for $device L = $length at corner $corner"
            }
            if {![dict exists $checks $device $length]} {
                fail "no parameter check for $device L = $length at corner $corner"
            }
            set point [dict get $results $device $length]
            foreach key {lmin lmax wmin wmax} {
                if {![dict exists $point $key]} {
                    fail "no model bin limits for $device L = $length at corner $corner"
                }
            }
            set l [expr {$length * 1e-6}]
            set w [expr {$width * 1e-6}]
            dict with point {
                set inside_l [expr {($l >= $lmin || [near $l $lmin]) && ($l <= $lmax || [near $l $lmax])}]
                set inside_w [expr {($w >= $wmin || [near $w $wmin]) && ($w <= $wmax || [near $w $wmax])}]
            }
            if {!$inside_l || !$inside_w} {
                fail "$device L = $length took a bin that does not cover it at corner $corner"
            }
            dict set results $device $length fatal [dict get $checks $device $length fatal]
            dict set results $device $length remarks [dict get $checks $device $length remarks]
        }
    }
    return $results
}

# TABLES
# Flags: ! the BSIM4 check refuses the parameter set, * the check warns.
proc table_rows {title key devices} {
    global table corners lengths
    set header [format "%-14s %5s  %-9s" device "L um" "bin L um"]
    foreach {corner temperature} $corners {
        append header [format "  %12s" "$corner $temperature C"]
    }
    set rows [list $title $header]
    foreach device $devices {
        foreach length $lengths {
            set point [dict get $table tt $device $length]
            set bin [format "%g-%g" [expr {[dict get $point lmin] * 1e6}] [expr {[dict get $point lmax] * 1e6}]]
            set row [format "%-14s %5s  %-9s" $device $length $bin]
            foreach {corner temperature} $corners {
                set point [dict get $table $corner $device $length]
                set flag " "
                if {[dict get $point fatal]} {
                    set flag "!"
                } elseif {[llength [dict get $point remarks]]} {
                    set flag "*"
                }
                append row [format "  %11s%s" [picoamps [dict get $point $key]] $flag]
            }
            lappend rows $row
        }
    }
    return $rows
}

# Tests source this file for its procs and stop here, before anything needs
# ngspice or the PDK.
if {[file normalize [info script]] ne [file normalize $::argv0]} {
    return
}

if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
    fail "PDK_ROOT is not set"
}
if {[auto_execok ngspice] eq ""} {
    fail "ngspice is not on PATH"
}
set deck [split [read_text $bench] \n]

# RUN CORNERS
file delete [file join $build table.txt]
set table [dict create]
foreach {corner temperature} $corners {
    set folder [file join $build $corner]
    file mkdir $folder
    write_text [file join $folder length_study.sp] [corner_deck $deck $corner $temperature]

    # A local .spiceinit keeps one in the home folder out of the run.
    write_text [file join $folder .spiceinit] "* written by $command\nset ngbehavior=hsa"

    puts "running corner $corner at $temperature C"
    cd $folder
    file delete length_study.log bsim4v5.out
    set status [catch {exec ngspice -b -o length_study.log length_study.sp 2>@1} console]
    cd $root

    set log [file join $folder length_study.log]
    if {![file exists $log]} {
        fail "ngspice wrote no log at corner $corner"
    }
    set log_text [read_text $log]
    set problems [log_problems [split "$log_text\n$console" \n]]

    # ngspice output, marked with the command that produced it
    set stamp "* written by ngspice -b -o length_study.log length_study.sp, run from $command"
    write_text $log "$stamp\n$log_text"
    write_text [file join $folder length_study.console] "$stamp\n$console"
    set check_file [file join $folder bsim4v5.out]
    if {[file exists $check_file]} {
        write_text $check_file "$stamp\n[read_text $check_file]"
    }
    if {$status} {
        lappend problems "ngspice exited with an error"
    }
    if {[llength $problems]} {
        fail "ngspice failed at corner $corner (see $log):\n  [join $problems "\n  "]"
    }

    dict set table $corner [read_log [file join $folder length_study.log] $corner]
}

set rows [table_rows "off-current (drain supply), pA, W $width um, |VDS| 1.8 V" amps $devices]
lappend rows "" {*}[table_rows "GIDL part of the pfet current, pA" gidl pfet_01v8_hvt] ""
lappend rows "BSIM4 parameter check (! refused, * warnings):"
set refused 0
foreach {corner temperature} $corners {
    foreach device $devices {
        foreach length $lengths {
            set point [dict get $table $corner $device $length]
            if {[llength [dict get $point remarks]]} {
                lappend rows "  $corner $device L $length: [join [lsort -unique [dict get $point remarks]] {; }]"
            }
            if {[dict get $point fatal]} {
                incr refused
            }
        }
    }
}

write_text [file join $build table.txt] [join [linsert $rows 0 "# written by $command"] \n]
puts [join $rows \n]

# A refused point still has a current from the unchecked op, and the table
# marks it. The run succeeds so the table can be regenerated, but says so.
if {$refused} {
    puts stderr "length_study: $refused point(s) use model parameters the BSIM4 check refuses, marked !"
}
