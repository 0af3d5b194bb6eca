namespace eval cell {
    variable cells [dict create]
    variable current {}
}

# Reads cells/NAME/char.tcl into the description of cell NAME.
proc cell::load {name path} {
    variable cells
    variable current $name
    dict set cells $name [dict create pins {} supplies {} latch {} storage {} \
        arcs {} constraints {} pulses {} capacitance {} toggles {} leakage {}]
    set reader [interp create -safe]
    foreach command {pin supply latch storage arc constraint pulse capacitance toggle leakage} {
        interp alias $reader $command {} ::cell::describe_$command
    }
    interp alias $reader use {} ::cell::use $reader [file dirname $path]
    set status [catch {use $reader [file dirname $path] [file tail $path]} message]
    interp delete $reader
    if {$status} {
        error "$path: $message"
    }
    check $name
    return $name
}

# Reads a description file, named relative to the cell's folder, into the
# reader of the cell being loaded.
proc cell::use {reader folder name} {
    set path [file join $folder $name]
    set handle [open $path]
    set script [read $handle]
    close $handle
    $reader eval $script
}

proc cell::add {key value} {
    variable cells
    variable current
    dict update cells $current description {
        dict lappend description $key $value
    }
}

proc cell::options {arguments allowed} {
    if {[llength $arguments] % 2} {
        error "options come in pairs: $arguments"
    }
    foreach {option value} $arguments {
        if {$option ni $allowed} {
            error "unknown option $option (allowed: $allowed)"
        }
    }
    return $arguments
}

# DESCRIPTION COMMANDS
proc cell::describe_pin {name direction args} {
    if {$direction ni {input output}} {
        error "pin $name: direction $direction"
    }
    set clock 0
    set function {}
    while {[llength $args]} {
        set args [lassign $args option]
        switch -- $option {
            -clock {set clock 1}
            -function {set args [lassign $args function]}
            default {error "pin $name: unknown option $option"}
        }
    }
    if {$direction eq "output" && $function eq ""} {
        error "output $name has no function"
    }
    add pins [dict create name $name direction $direction clock $clock function $function]
}

proc cell::describe_supply {name kind} {
    if {$kind ni {power ground}} {
        error "supply $name: kind $kind"
    }
    add supplies [list $name $kind]
}

proc cell::describe_latch {state inverse args} {
    set options [options $args {-data_in -enable}]
    add latch [dict merge [dict create state $state inverse $inverse] $options]
}

proc cell::describe_storage {node level} {
    add storage [list $node $level]
}

proc cell::describe_arc {from to args} {
    set options [options $args {-type -sense -rise -fall}]
    add arcs [dict merge [dict create from $from to $to] $options]
}

proc cell::describe_constraint {pin related args} {
    set options [options $args {-edge -output -rise -fall}]
    add constraints [dict merge [dict create pin $pin related $related] $options]
}

proc cell::describe_pulse {pin args} {
    set options [options $args {-level -output -sequences}]
    add pulses [dict merge [dict create pin $pin] $options]
}

proc cell::describe_capacitance {pin args} {
    add capacitance [dict merge [dict create pin $pin] [options $args {-rise -fall}]]
}

proc cell::describe_toggle {pin args} {
    add toggles [dict merge [dict create pin $pin] [options $args {-rise -fall}]]
}

proc cell::describe_leakage {when args} {
    add leakage [dict merge [dict create when $when] [options $args {-state -write}]]
}

# ACCESS
proc cell::get {name key} {
    variable cells
    dict get $cells $name $key
}

proc cell::inputs {name} {
    lmap pin [get $name pins] {
        if {[dict get $pin direction] ne "input"} continue
        dict get $pin name
    }
}

proc cell::outputs {name} {
    lmap pin [get $name pins] {
        if {[dict get $pin direction] ne "output"} continue
        dict get $pin name
    }
}

proc cell::supplies {name} {
    concat {*}[get $name supplies]
}

proc cell::function {name output} {
    foreach pin [get $name pins] {
        if {[dict get $pin name] eq $output} {
            return [dict get $pin function]
        }
    }
    error "$name has no output $output"
}

# Storage node levels for a stored state such as {IQ 1}.
proc cell::storage_levels {name state} {
    set levels [dict create]
    foreach pair [get $name storage] {
        lassign $pair node expression
        set inverted [string match !* $expression]
        set variable [string trimleft $expression !]
        if {![dict exists $state $variable]} {
            error "state {$state} does not give $variable"
        }
        dict set levels $node [expr {[dict get $state $variable] ^ $inverted}]
    }
    return $levels
}

# Level of every pin after the last vector of a sequence that sets it.
proc cell::levels {sequence} {
    set levels [dict create]
    foreach vector $sequence {
        set levels [dict merge $levels $vector]
    }
    return $levels
}

# CONSISTENCY
# A leakage state's when must agree with its written inputs and its stored
# state, so a typing slip cannot label one state with another's figure.
proc cell::check {name} {
    set inputs [inputs $name]
    if {![llength $inputs] || ![llength [outputs $name]] || ![llength [get $name supplies]]} {
        error "$name needs inputs, outputs and supplies"
    }
    foreach state [get $name leakage] {
        set levels [levels [dict get $state -write]]
        foreach literal [split [dict get $state when] &] {
            set inverted [string match !* $literal]
            set pin [string trimleft $literal !]
            if {$pin in $inputs} {
                set level [dict get $levels $pin]
            } else {
                set variable [function $name $pin]
                set level [dict get [dict get $state -state] $variable]
            }
            if {$level != !$inverted} {
                error "$name: leakage state [dict get $state when] does not match its vectors and state"
            }
        }
        storage_levels $name [dict get $state -state]
    }
}
