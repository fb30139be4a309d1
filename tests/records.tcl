# Sizing records for the test files: a record of the project or of the cases with lines added

# the record BASE (a path) with the text LINES after it, written into DIR as NAME; returns its path
proc record_with {base lines dir name} {
    set channel [open $base r]
    set text [read $channel]
    close $channel
    file mkdir $dir
    set path [file join $dir $name]
    set channel [open $path w]
    puts -nonewline $channel "$text$lines"
    close $channel
    return $path
}

# the complete record of the cases with the instance line of case NAME at its end, written into DIR
# under NAME; returns its path
proc instance_record {name dir} {
    set channel [open [file join $::root tests cases $name] r]
    set lines [read $channel]
    close $channel
    record_with [file join $::root tests cases record_other_sizes.tcl] $lines $dir $name
}

# the design's record with unit UNIT's M1 at WIDTH, written into DIR; returns its path
proc own_m1_record {unit width dir} {
    record_with [file join $::root design sizing.tcl] "instance $unit m1 w $width\n" $dir sizing_unit$unit.tcl
}
