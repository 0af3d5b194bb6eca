package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set tool [file join $root tools length_study.tcl]
set cases [file join $root tests fixtures length_study]
set scratch [file join $root build tests length_study]
file mkdir $scratch

source $tool
set lengths {0.15 0.45}

# The tool's fail exits, which would end this file. Here it raises the same
# message instead, and child-1 checks the real exit.
proc fail {message} {
    return -code error $message
}

# HELPERS
proc case_text {name} {
    read_text [file join $::cases $name]
}

proc case_lines {name} {
    split [case_text $name] \n
}

# Apply string edits to a case, which must each change it, and read the result.
proc read_edited {name corner edits} {
    set text [case_text $name]
    foreach {old new} $edits {
        if {[string first $old $text] < 0} {
            error "edit not found in $name: $old"
        }
        set text [string map [list $old $new] $text]
    }
    set path [file join $::scratch $name]
    write_text $path $text
    read_log $path $corner
}

# Replace or remove one showmod line in the block after a point's ioff line.
proc edit_limit {name device length key value} {
    set lines [case_lines $name]
    set start [lsearch -regexp $lines "^ioff $device $length "]
    set index [lsearch -start $start -regexp $lines "^\\s*$key\\s"]
    if {$start < 0 || $index < 0} {
        error "no $key for $device L = $length in $name"
    }
    if {$value eq ""} {
        set lines [lreplace $lines $index $index]
    } else {
        set lines [lreplace $lines $index $index "       $key               $value"]
    }
    set path [file join $::scratch $name]
    write_text $path [join $lines \n]
    read_log $path [file rootname $name]
}

proc point {results device length key} {
    dict get $results $device $length $key
}

# CLEAN LOG
test clean-1 {tt off-currents as the run printed them} -body {
    set results [read_log [file join $cases tt.out] tt]
    lmap {device length} {nfet_01v8 0.15 nfet_01v8 0.45 pfet_01v8_hvt 0.15 pfet_01v8_hvt 0.45} {
        picoamps [point $results $device $length amps]
    }
} -result {0.0420 0.125 2.26 0.763}

test clean-2 {tt pfet GIDL part and bin limits} -body {
    set results [read_log [file join $cases tt.out] tt]
    list [picoamps [point $results pfet_01v8_hvt 0.45 gidl]] \
        {*}[lmap key {lmin lmax wmin wmax} {point $results pfet_01v8_hvt 0.45 $key}]
} -result {0.751 2.5e-07 5e-07 4.2e-07 5.5e-07}

test clean-3 {tt has no check remarks} -body {
    set results [read_log [file join $cases tt.out] tt]
    lmap {device length} {nfet_01v8 0.15 nfet_01v8 0.45 pfet_01v8_hvt 0.15 pfet_01v8_hvt 0.45} {
        list [point $results $device $length fatal] [point $results $device $length remarks]
    }
} -result {{0 {}} {0 {}} {0 {}} {0 {}}}

# TABLE AND FLAGS
test table-1 {off-current rows match the run, with ! and *} -body {
    set table [dict create]
    foreach corner {tt ss ff} {
        dict set table $corner [read_log [file join $cases $corner.out] $corner]
    }
    join [table_rows title amps $devices] \n
} -result [join {
    title
    {device          L um  bin L um        tt 25 C      ss 100 C      ff 125 C}
    {nfet_01v8       0.15  0.15-0.18       0.0420         0.124*         64.5*}
    {nfet_01v8       0.45  0.25-0.5         0.125          3.79          29.0 }
    {pfet_01v8_hvt   0.15  0.15-0.18         2.26          2.66           164 }
    {pfet_01v8_hvt   0.45  0.25-0.5         0.763       7370000!        0.932 }
} \n]

test table-2 {GIDL rows match the run} -body {
    set table [dict create]
    foreach corner {tt ss ff} {
        dict set table $corner [read_log [file join $cases $corner.out] $corner]
    }
    join [lrange [table_rows title gidl pfet_01v8_hvt] 2 end] \n
} -result [join {
    {pfet_01v8_hvt   0.15  0.15-0.18         2.25          2.58          1.89 }
    {pfet_01v8_hvt   0.45  0.25-0.5         0.751         0.747!        0.724 }
} \n]

test flag-1 {a refused check is fatal and keeps its remarks} -body {
    set results [read_log [file join $cases ss.out] ss]
    list [point $results pfet_01v8_hvt 0.45 fatal] [point $results pfet_01v8_hvt 0.45 remarks]
} -result {1 {{Dsub = -0.0529235 is negative} {Pclm = -0.0769736 is not positive} {A2 = 1.14936 is larger than 1. A2 is set to 1 and A1 is set to 0} {Pscbe2 = -2.33297e-08 is not positive} {Pdibl2 = -4.06857e-05 is negative}}}

test flag-2 {a warning alone is not fatal} -body {
    set results [read_log [file join $cases ff.out] ff]
    list [point $results nfet_01v8 0.15 fatal] [point $results nfet_01v8 0.15 remarks]
} -result {0 {{Eta0 = -0.0261666 is negative}}}

test flag-3 {a fatal after a warning is still fatal} -body {
    set results [read_edited ss.out ss {
        "Fatal: Dsub = -0.0529235 is negative.\nFatal: Pclm = -0.0769736 is not positive.\nWarning: A2 = 1.14936 is larger than 1. A2 is set to 1 and A1 is set to 0.\n"
        "Warning: A2 = 1.14936 is larger than 1. A2 is set to 1 and A1 is set to 0.\nFatal: Dsub = -0.0529235 is negative.\nFatal: Pclm = -0.0769736 is not positive.\n"
    }]
    point $results pfet_01v8_hvt 0.45 fatal
} -result 1

# MISSING AND GARBLED VALUES
test value-1 {missing ioff line} -body {
    read_edited ss.out ss {"ioff pfet_01v8_hvt 0.45 4.5E-07 7.36882E-06 7.47321E-13\n" ""}
} -returnCodes error -result {no off-current for pfet_01v8_hvt L = 0.45 at corner ss}

test value-2 {ioff line cut short} -body {
    read_edited ss.out ss {"ioff pfet_01v8_hvt 0.45 4.5E-07 7.36882E-06 7.47321E-13" "ioff pfet_01v8_hvt 0.45 4.5E-07 7.36882E-06"}
} -returnCodes error -result {no off-current for pfet_01v8_hvt L = 0.45 at corner ss}

test value-3 {garbled current} -body {
    read_edited ss.out ss {"7.36882E-06" "7.36882E-0G"}
} -returnCodes error -result {unparsable value '7.36882E-0G' at corner ss: ioff pfet_01v8_hvt 0.45 4.5E-07 7.36882E-0G 7.47321E-13}

test value-5 {negative GIDL current} -body {
    read_edited ff.out ff {"1.88818E-12" "-1.88818E-12"}
} -returnCodes error -result {unparsable value '-1.88818E-12' at corner ff: ioff pfet_01v8_hvt 0.15 1.5E-07 1.63806E-10 -1.88818E-12}

test value-4 {garbled GIDL current} -body {
    read_edited ff.out ff {"1.88818E-12" "nan"}
} -returnCodes error -result {unparsable value 'nan' at corner ff: ioff pfet_01v8_hvt 0.15 1.5E-07 1.63806E-10 nan}

test value-5 {zero off-current} -body {
    read_edited tt.out tt {"ioff nfet_01v8 0.15 1.5E-07 4.20115E-14 0" "ioff nfet_01v8 0.15 1.5E-07 0 0"}
} -returnCodes error -result {nfet_01v8 L = 0.15 off-current is 0 at corner tt}

test value-6 {the same point twice} -body {
    read_edited tt.out tt {"ioff nfet_01v8 0.45 4.5E-07 1.25027E-13 0\n" "ioff nfet_01v8 0.45 4.5E-07 1.25027E-13 0\nioff nfet_01v8 0.45 4.5E-07 1.25027E-13 0\n"}
} -returnCodes error -result {duplicate result for nfet_01v8 L = 0.45 at corner tt}

# SIMULATED LENGTH
test length-1 {simulated L differs from the requested L} -body {
    read_edited tt.out tt {"ioff nfet_01v8 0.15 1.5E-07" "ioff nfet_01v8 0.15 1.8E-07"}
} -returnCodes error -result {nfet_01v8 simulated at L = 1.8E-07 m instead of 0.15 um at corner tt}

test length-2 {simulated L just outside the tolerance} -body {
    read_edited tt.out tt {"ioff pfet_01v8_hvt 0.45 4.5E-07" "ioff pfet_01v8_hvt 0.45 4.5000000054E-07"}
} -returnCodes error -result {pfet_01v8_hvt simulated at L = 4.5000000054E-07 m instead of 0.45 um at corner tt}

test length-3 {simulated L just inside the tolerance} -body {
    set results [read_edited tt.out tt {"ioff pfet_01v8_hvt 0.45 4.5E-07" "ioff pfet_01v8_hvt 0.45 4.5000000036E-07"}]
    picoamps [point $results pfet_01v8_hvt 0.45 amps]
} -result 0.763

test near-1 {near is symmetric for unequal values} -body {
    list [near 4.5e-7 4.5000000036e-7] [near 4.5000000036e-7 4.5e-7] \
        [near 4.5e-7 4.5000000054e-7] [near 4.5000000054e-7 4.5e-7]
} -result {1 1 0 0}

# MODEL BINS
test bin-1 {lmin just above the requested L} -body {
    edit_limit tt.out nfet_01v8 0.15 lmin 1.5000000018e-07
} -returnCodes error -result {nfet_01v8 L = 0.15 took a bin that does not cover it at corner tt}

test bin-2 {lmin within the tolerance of the requested L} -body {
    dict get [edit_limit tt.out nfet_01v8 0.15 lmin 1.5000000012e-07] nfet_01v8 0.15 lmin
} -result 1.5000000012e-07

test bin-3 {lmax just below the requested L} -body {
    edit_limit tt.out pfet_01v8_hvt 0.45 lmax 4.4999999946e-07
} -returnCodes error -result {pfet_01v8_hvt L = 0.45 took a bin that does not cover it at corner tt}

test bin-4 {wmin just above the width} -body {
    edit_limit tt.out pfet_01v8_hvt 0.15 wmin 4.2000000051e-07
} -returnCodes error -result {pfet_01v8_hvt L = 0.15 took a bin that does not cover it at corner tt}

test bin-5 {wmax just below the width} -body {
    edit_limit tt.out nfet_01v8 0.45 wmax 4.1999999949e-07
} -returnCodes error -result {nfet_01v8 L = 0.45 took a bin that does not cover it at corner tt}

test bin-6 {missing bin limit} -body {
    edit_limit tt.out pfet_01v8_hvt 0.45 wmax ""
} -returnCodes error -result {no model bin limits for pfet_01v8_hvt L = 0.45 at corner tt}

test bin-7 {garbled bin limit} -body {
    edit_limit tt.out pfet_01v8_hvt 0.45 lmax 5e-O7
} -returnCodes error -result {unparsable bin limit '5e-O7' at corner tt:        lmax               5e-O7}

# CHECK BLOCKS
test check-1 {point with no check block} -body {
    read_edited tt.out tt {"check begin nfet_01v8 0.45\n" "" "check end nfet_01v8 0.45\n" ""}
} -returnCodes error -result {no parameter check for nfet_01v8 L = 0.45 at corner tt}

test check-2 {check block never closed} -body {
    read_edited ss.out ss {"check end pfet_01v8_hvt 0.45\n" ""}
} -returnCodes error -result {check block for pfet_01v8_hvt L = 0.45 not closed at corner ss}

test check-3 {check block closed for another point} -body {
    read_edited ss.out ss {"check end pfet_01v8_hvt 0.45\n" "check end pfet_01v8_hvt 0.15\n"}
} -returnCodes error -result {unmatched check end for pfet_01v8_hvt L = 0.15 at corner ss}

test check-4 {remark on the other device} -body {
    read_edited ss.out ss {"model xpfet:phighvt_model.46\nFatal" "model xnfet:phighvt_model.46\nFatal"}
} -returnCodes error -result {BSIM4 check remark on xnfet while checking pfet_01v8_hvt L = 0.45 at corner ss}

test check-5 {remark with no model line} -body {
    read_edited ff.out ff {"Checking parameters for BSIM 4.5 model xnfet:nshort_model.48\n" ""}
} -returnCodes error -result {unattributed check remark at corner ff: Warning: Eta0 = -0.0261666 is negative.}

# The check writes nothing when it passes, so a block in which the op never
# ran reads as clean. The point must not pass undecided.
test check-6 {check block in which no op ran} -body {
    read_edited tt.out tt {
        "check begin pfet_01v8_hvt 0.45\nDoing analysis at TEMP = 25.000000 and TNOM = 27.000000\n\nUsing SPARSE 1.3 as Direct Linear Solver\n\nNo. of Data Rows : 1\n"
        "check begin pfet_01v8_hvt 0.45\n"
    }
} -returnCodes error -match glob -result {*pfet_01v8_hvt L = 0.45 at corner tt*}

test check-7 {a second check block for one point} -body {
    set text [case_text tt.out]
    set first [string first "check begin pfet_01v8_hvt 0.45" $text]
    set last [string first "check end pfet_01v8_hvt 0.45" $text]
    set block [string range $text $first [expr {$last + [string length "check end pfet_01v8_hvt 0.45"]}]]
    read_checks [split "$text$block" \n] tt
} -returnCodes error -result {second check block for pfet_01v8_hvt L = 0.45 at corner tt}

# NGSPICE ERRORS
test problems-1 {clean, warned and refused logs have no problems} -body {
    lmap corner {tt ss ff} {
        log_problems [case_lines $corner.out]
    }
} -result {{} {} {}}

test problems-2 {console banner is no problem} -body {
    log_problems [case_lines ss.console]
} -result {}

test problems-3 {length with no model bin} -body {
    log_problems [case_lines no_bin.out]
} -result {{Error on line 770 or its substitute:} {no model bin for nfet_01v8 at L = 0.1 um, W = 0.42 um} {Error: circuit not parsed.} {Error: No internal deck available}}

test problems-4 {op abort after a check block} -body {
    set text [case_text ss.out]
    set abort "Fatal error: detected during BSIM4v5.5.0 parameter checking for \n    model xpfet:phighvt_model.46 of device instance m.xpfet.msky130_fd_pr__pfet_01v8_hvt\n\ndoAnalyses: no such parameter on this device or parameter is missing\n\nop simulation(s) aborted\n"
    set end "check end pfet_01v8_hvt 0.45\n"
    if {[string first $abort$end $text] < 0} {
        error "abort not found in ss.out"
    }
    log_problems [split [string map [list $abort$end $end$abort] $text] \n]
} -result {{Fatal error: detected during BSIM4v5.5.0 parameter checking for} {doAnalyses: no such parameter on this device or parameter is missing} {op simulation(s) aborted}}

test problems-5 {op abort in a check block with no fatal remark} -body {
    set text [case_text ss.out]
    set lines [split [string map {"Fatal error: detected during BSIM4v5.5.0 parameter checking for \n" ""} $text] \n]
    log_problems $lines
} -result {{doAnalyses: no such parameter on this device or parameter is missing} {op simulation(s) aborted}}

test problems-7 {an error word without a colon, and a failed measure, outside a block} -body {
    log_problems {{model load error in xnfet} { meas dc x find v(a) at=1 failed!}}
} -result {{model load error in xnfet} {meas dc x find v(a) at=1 failed!}}

test problems-6 {check remark outside a block} -body {
    log_problems {{Warning: Eta0 = -0.0261666 is negative.}}
} -result {{Warning: Eta0 = -0.0261666 is negative.}}

# INPUT FILES
test input-1 {empty log} -body {
    set path [file join $scratch empty.log]
    close [open $path w]
    read_log $path tt
} -returnCodes error -result {no off-current for nfet_01v8 L = 0.15 at corner tt}

test input-2 {missing log} -body {
    read_log [file join $scratch absent.log] tt
} -returnCodes error -match glob -result {couldn't open "*absent.log": no such file or directory}

test input-3 {log from a run that stopped on a missing bin} -body {
    read_log [file join $cases no_bin.out] tt
} -returnCodes error -result {check block for nfet_01v8 L = 0.1 at corner tt ran no op}

test child-1 {a failed read exits 1 with the message} -body {
    set path [file join $scratch empty.log]
    close [open $path w]
    set script "source [list $tool]; read_log [list $path] ff"
    set status [catch {exec [info nameofexecutable] << $script 2>@1} output options]
    list $status [lindex [dict get $options -errorcode] end] [lindex [split $output \n] 0]
} -result {1 1 {length_study: no off-current for nfet_01v8 L = 0.15 at corner ff}}

# CORNER DECK
test deck-1 {the bench's .lib line gives way to the FET model files of the corner} -body {
    set lines [split [corner_deck [split [read_text $bench] \n] ss 100] \n]
    list [lsearch -all -regexp $lines {^\.lib\M}] [regexp -all -inline {parameters_fet_\w+} [join $lines \n]] \
        [expr {[string first [join [models::header ss] \n] [join $lines \n]] > 0}] [lsearch -inline -regexp $lines {^\.temp}]
} -result {{} parameters_fet_ss 1 {.temp 100}}

test deck-2 {a bench without its .lib line fails} -body {
    corner_deck [lsearch -all -inline -not -regexp [split [read_text $bench] \n] {^\.lib\M}] tt 25
} -returnCodes error -result {benches/length_study.sp needs exactly one combined .lib line and one .temp line}

# PICOAMPS
test picoamps-1 {3 significant digits across magnitudes} -body {
    lmap amps {1.46168E-14 1.14672E-12 1.63806E-10} {picoamps $amps}
} -result {0.0146 1.15 164}

test picoamps-2 {1000 pA and above round to 3 significant digits too} -body {
    lmap amps {1.13442E-05 9.99E-10} {picoamps $amps}
} -result {11300000 999}

test picoamps-3 {zero} -body {
    picoamps 0
} -result 0

test picoamps-4 {rounding up into the next decade} -body {
    lmap amps {9.996E-14 9.996E-12} {picoamps $amps}
} -result {0.100 10.0}

file delete -force $scratch
cleanupTests
