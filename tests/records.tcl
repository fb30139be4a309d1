# Complete sizing records for the test files, written from the cases

# the complete record of the cases with the instance line of case NAME at its end, written into DIR
# under NAME; returns its path
proc instance_record {name dir} {
    set text ""
    foreach part [list record_other_sizes.tcl $name] {
        set channel [open [file join $::root tests cases $part] r]
        append text [read $channel]
        close $channel
    }
    file mkdir $dir
    set path [file join $dir $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}
