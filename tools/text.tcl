# Whole files as text, for the study tools and deck generators.

proc read_text {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# Writes text and a final newline, making the folder first.
proc write_text {path text} {
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts $handle $text
    close $handle
}
