namespace eval liberty_read {
    variable tokens {}
    variable next 0
}

# TOKENS
# Each token is a list of kind (word, string, a punctuation character or
# end), text and line.
proc liberty_read::tokenize {text} {
    set tokens {}
    set line 1
    set position 0
    set length [string length $text]
    while {$position < $length} {
        set character [string index $text $position]
        if {$character eq "\n"} {
            incr line
            incr position
        } elseif {[string is space $character]} {
            incr position
        } elseif {$character eq "\\"} {
            if {![regexp -start $position {\A\\[ \t\r]*\n} $text match]} {
                error "line $line: backslash not at the end of a line"
            }
            incr position [string length $match]
            incr line
        } elseif {[string range $text $position $position+1] eq "/*"} {
            set end [string first */ $text $position+2]
            if {$end < 0} {
                error "line $line: comment is not closed"
            }
            incr line [regexp -all \n [string range $text $position $end]]
            set position [expr {$end + 2}]
        } elseif {$character eq "\""} {
            set end [string first \" $text $position+1]
            if {$end < 0} {
                error "line $line: string is not closed"
            }
            set body [string range $text $position+1 $end-1]
            lappend tokens [list string [regsub -all {\\[ \t\r]*\n} $body {}] $line]
            incr line [regexp -all \n $body]
            set position [expr {$end + 1}]
        } elseif {[string first $character "(){}:;,"] >= 0} {
            lappend tokens [list $character $character $line]
            incr position
        } elseif {[regexp -start $position {\A[^\s(){}:;,"\\]+} $text word]} {
            lappend tokens [list word $word $line]
            incr position [string length $word]
        } else {
            error "line $line: unexpected character '$character'"
        }
    }
    lappend tokens [list end {} $line]
    return $tokens
}

proc liberty_read::describe {token} {
    lassign $token kind text
    switch -- $kind {
        end {return "the end of the input"}
        string {return "\"$text\""}
        default {return "'$text'"}
    }
}

# The next token, which must be one of the given kinds when any are given.
proc liberty_read::take {args} {
    variable tokens
    variable next
    set token [lindex $tokens $next]
    lassign $token kind text line
    if {[llength $args] && $kind ni $args} {
        set wanted [lmap kind $args {expr {$kind in {word string} ? "a $kind" : "'$kind'"}}]
        error "line $line: expected [join $wanted { or }], found [describe $token]"
    }
    if {$kind ne "end"} {
        incr next
    }
    return $token
}

proc liberty_read::peek {} {
    variable tokens
    variable next
    lindex $tokens $next 0
}

# PARSER
proc liberty_read::parse {text} {
    variable tokens [tokenize $text]
    variable next 0
    if {[llength $tokens] == 1} {
        error "line [lindex $tokens 0 2]: empty input, no library group"
    }
    set line [lindex $tokens 0 2]
    lassign [statement] kind name group
    if {$kind ne "group"} {
        error "line $line: expected a group at the top, found attribute $name"
    }
    set token [lindex $tokens $next]
    if {[lindex $token 0] ne "end"} {
        error "line [lindex $token 2]: [describe $token] after the end of $name"
    }
    return $group
}

# One attribute or group, as {attribute NAME VALUE} or {group TYPE TREE}.
proc liberty_read::statement {} {
    lassign [take word] - name line
    lassign [take : (] kind
    if {$kind eq ":"} {
        lassign [take word string] - value
        take \;
        return [list attribute $name $value]
    }
    set arguments [arguments]
    lassign [take \{ \;] kind
    if {$kind eq ";"} {
        return [list attribute $name $arguments]
    }
    set attributes {}
    set groups {}
    while {[peek] ne "\}"} {
        if {[peek] eq "end"} {
            error "line $line: $name ([join $arguments {, }]) is not closed"
        }
        lassign [statement] kind child value
        if {$kind eq "group"} {
            lappend groups $value
        } else {
            lappend attributes $child $value
        }
    }
    take \}
    list group $name [dict create type $name names $arguments attributes $attributes groups $groups]
}

proc liberty_read::arguments {} {
    set values {}
    if {[peek] eq ")"} {
        take )
        return $values
    }
    while 1 {
        lappend values [lindex [take word string] 1]
        if {[lindex [take , )] 0] eq ")"} {
            return $values
        }
    }
}

# ACCESS
proc liberty_read::children {group type} {
    lmap child [dict get $group groups] {
        if {[dict get $child type] ne $type} continue
        set child
    }
}

# The value of an attribute that may be given once, or the default when it is
# absent and a default is given.
proc liberty_read::attribute {group name args} {
    set values [lmap {key value} [dict get $group attributes] {
        if {$key ne $name} continue
        set value
    }]
    switch -- [llength $values] {
        0 {
            if {[llength $args]} {
                return [lindex $args 0]
            }
            error "[dict get $group type] has no $name"
        }
        1 {return [lindex $values 0]}
        default {error "[dict get $group type] has $name [llength $values] times"}
    }
}

# Rows of a table group's values, each a list of the numbers as written.
proc liberty_read::table {group} {
    set type [dict get $group type]
    set rows {}
    foreach text [attribute $group values] {
        set row {}
        foreach entry [split $text ,] {
            set entry [string trim $entry]
            if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $entry]} {
                error "$type: '$entry' in values is not a number"
            }
            lappend row $entry
        }
        lappend rows $row
    }
    if {![llength $rows]} {
        error "$type: values is empty"
    }
    set width [llength [lindex $rows 0]]
    foreach row $rows index [lsearch -all $rows *] {
        if {[llength $row] != $width} {
            error "$type: values row $index has [llength $row] entries, row 0 has $width"
        }
    }
    return $rows
}
