# Operating points against the supply rails

namespace eval rails {
    # How far a node may sit outside the rails (V). The kit's res_xhigh_po model has states at 5 to
    # 317 V that no chip can reach, while a real DC point stays within leakage of the rails.
    variable margin 0.1
    # plots that hold DC points
    variable plots {"Operating Point" "DC transfer characteristic" "Transient Analysis"}
}

proc rails::fail {file message} {
    return -code error -errorcode {RAILS UNREAD} "raw file $file: $message"
}

# A real ngspice raw file, ASCII or binary, as a dict: plot, variables ({NAME TYPE} each) and
# points (one list of values each). Of a transient only the first point, its DC point, is read.
proc rails::read_raw {file} {
    if {![file exists $file]} {
        fail $file "was not written, so no operating point can be held to the rails"
    }
    if {![file readable $file]} {
        fail $file "cannot be read"
    }
    set channel [open $file rb]
    set data [read $channel]
    close $channel

    # header lines up to the values
    set header {}
    set position 0
    set format ""
    while {$position < [string length $data]} {
        set end [string first \n $data $position]
        if {$end < 0} {
            break
        }
        set line [string trimright [string range $data $position $end-1] \r]
        set position [expr {$end + 1}]
        if {$line in {Binary: Values:}} {
            set format [string trimright $line :]
            break
        }
        lappend header $line
    }
    if {$format eq ""} {
        fail $file "has no Binary: or Values: section"
    }
    foreach key {Plotname Flags {No. Variables} {No. Points}} {
        set found [lsearch -inline -glob $header "$key:*"]
        if {$found eq ""} {
            fail $file "has no '$key:' line"
        }
        dict set fields $key [string trim [string range $found [string length $key:] end]]
    }
    if {[dict get $fields Flags] ne "real"} {
        fail $file "holds a [dict get $fields Flags] plot, not a real one"
    }
    foreach key {{No. Variables} {No. Points}} {
        set value [dict get $fields $key]
        if {![string is integer -strict $value] || $value < 1} {
            fail $file "'$key: $value' is not a positive count"
        }
    }
    set count [dict get $fields {No. Variables}]
    set length [dict get $fields {No. Points}]

    set start [lsearch -exact $header Variables:]
    if {$start < 0} {
        fail $file "has no 'Variables:' line"
    }
    set variables {}
    foreach line [lrange $header $start+1 end] {
        if {[catch {llength $line}] || [llength $line] < 3 || [lindex $line 0] != [llength $variables]} {
            fail $file "variable line '[string trim $line]' is not 'INDEX NAME TYPE'"
        }
        lappend variables [lrange $line 1 2]
    }
    if {[llength $variables] != $count} {
        fail $file "lists [llength $variables] variables, not the $count it names"
    }

    set wanted [expr {[dict get $fields Plotname] eq "Transient Analysis" ? 1 : $length}]
    set points {}
    if {$format eq "Binary"} {
        set bytes [expr {8 * $count * $length}]
        if {[string length $data] - $position != $bytes} {
            fail $file "holds [expr {[string length $data] - $position}] bytes of values, not the $bytes of $length points"
        }
        binary scan $data "@$position q[expr {$count * $wanted}]" values
        for {set point 0} {$point < $wanted} {incr point} {
            lappend points [lrange $values [expr {$point * $count}] [expr {($point + 1) * $count - 1}]]
        }
    } else {
        set words [regexp -all -inline {\S+} [string range $data $position end]]
        if {[llength $words] != ($count + 1) * $length} {
            fail $file "holds [llength $words] words of values, not the [expr {($count + 1) * $length}] of $length points"
        }
        for {set point 0} {$point < $wanted} {incr point} {
            set block [lrange $words [expr {$point * ($count + 1)}] [expr {($point + 1) * ($count + 1) - 1}]]
            if {[lindex $block 0] ne $point} {
                fail $file "point $point is numbered '[lindex $block 0]'"
            }
            lappend points [lrange $block 1 end]
        }
    }
    foreach values $points {
        foreach value $values {
            if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
                fail $file "holds '$value', not a number"
            }
        }
    }
    dict create plot [dict get $fields Plotname] variables $variables points $points
}

# node name of a raw file's variable: v(xdut.vdrv) -> xdut.vdrv
proc rails::node {name} {
    if {[regexp {^v\((.*)\)$} $name -> inner]} {
        return $inner
    }
    return $name
}

# Every node voltage of RAW's DC points against LOW - margin ... HIGH + margin. HIGH is a number
# or the name of a node that holds the top rail at each point, such as avdd. The scale of a sweep
# and the nodes named in EXCEPT (stimulus nodes of a bench) are left out. Returns a dict: checked
# (nodes), points, lowest and highest {VALUE NODE POINT}, and outside, a list of {NODE VALUE POINT}
# with the farthest first.
proc rails::check {raw low high {except {}}} {
    variable margin
    variable plots
    set plot [dict get $raw plot]
    if {$plot ni $plots} {
        return -code error "a $plot plot holds no DC point that the rails guard knows"
    }
    set points [dict get $raw points]
    set except [string tolower $except]

    # every voltage but the scale of a sweep
    set columns {}
    set index 0
    foreach variable [dict get $raw variables] {
        lassign $variable name type
        set node [string tolower [node $name]]
        if {$type eq "voltage" && !($index == 0 && $plot ne "Operating Point") && $node ni $except} {
            dict set columns $index $node
        }
        incr index
    }
    if {![dict size $columns]} {
        return -code error "the $plot plot holds no node voltage"
    }
    set top ""
    if {![string is double -strict $high]} {
        set top [lsearch -exact [dict values $columns] [string tolower $high]]
        if {$top < 0} {
            return -code error "the $plot plot has no node $high to take the top rail from"
        }
        set top [lindex [dict keys $columns] $top]
    }

    set outside {}
    set lowest {}
    set highest {}
    set point 0
    foreach values $points {
        set ceiling [expr {$top eq "" ? $high : [lindex $values $top]}]
        dict for {index node} $columns {
            set value [lindex $values $index]
            if {![llength $lowest] || $value < [lindex $lowest 0]} {
                set lowest [list $value $node $point]
            }
            if {![llength $highest] || $value > [lindex $highest 0]} {
                set highest [list $value $node $point]
            }
            set beyond [expr {max($low - $margin - $value, $value - $ceiling - $margin)}]
            if {$beyond > 0} {
                lappend outside [list $node $value $point $beyond]
            }
        }
        incr point
    }
    set outside [lmap entry [lsort -real -decreasing -index 3 $outside] {lrange $entry 0 2}]
    dict create checked [dict size $columns] points [llength $points] lowest $lowest highest $highest outside $outside
}

# One line on a check's result, its first word inside: or outside:. Benches read it back into an
# ngspice list, which drops commas and ends at a parenthesis, so it holds neither.
proc rails::verdict {result low high} {
    variable margin
    set top [expr {[string is double -strict $high] ? "$high V" : $high}]
    set rails "rails $low V ... $top with $margin V margin"
    set outside [dict get $result outside]
    if {[llength $outside]} {
        # the farthest reading of each of the first three nodes
        set named {}
        set seen {}
        foreach entry $outside {
            lassign $entry node value point
            if {$node in $seen} {
                continue
            }
            lappend seen $node
            lappend named [format "%s at %.4g V at point %d" $node $value $point]
            if {[llength $named] == 3} {
                break
            }
        }
        return [format "outside: %d readings of %d nodes at %d points lie outside the %s and the farthest are %s" \
            [llength $outside] [dict get $result checked] [dict get $result points] $rails [join $named " then "]]
    }
    lassign [dict get $result lowest] least least_node
    lassign [dict get $result highest] most most_node
    format "inside: %d nodes at %d points from %.4g V at %s to %.4g V at %s within the %s" \
        [dict get $result checked] [dict get $result points] $least $least_node $most $most_node $rails
}

# Reads FILE and fails with the verdict if a node lies outside; returns the verdict otherwise.
# With PLOT the file must hold that kind of plot, because ngspice writes the plot before when an
# analysis fails.
proc rails::guard {file low high {except {}} {plot ""}} {
    set raw [read_raw $file]
    if {$plot ne "" && [dict get $raw plot] ne $plot} {
        fail $file "holds a [dict get $raw plot] plot where the analysis should have left a $plot plot"
    }
    if {[catch {check $raw $low $high $except} result]} {
        return -code error -errorcode {RAILS UNREAD} "raw file $file: $result"
    }
    set verdict [verdict $result $low $high]
    if {[llength [dict get $result outside]]} {
        return -code error -errorcode {RAILS OUTSIDE} "operating point outside the rails in $file: $verdict"
    }
    return $verdict
}

# COMMANDS (control lines) with a write of the current plot into PREFIXn.raw after every op, dc
# and tran, the files in the order written, and the plot that each analysis makes. ngspice takes
# its commands in either case.
proc rails::watched {commands prefix} {
    set kinds {op "Operating Point" dc "DC transfer characteristic" tran "Transient Analysis"}
    set lines {}
    set files {}
    set made {}
    foreach line [split $commands \n] {
        lappend lines $line
        if {[regexp -nocase {^\s*(op|dc|tran)(\s|$)} $line -> analysis]} {
            set file $prefix[llength $files].raw
            lappend lines "write $file"
            lappend files $file
            lappend made [dict get $kinds [string tolower $analysis]]
        }
    }
    list [join $lines \n] $files $made
}

# The same for a whole deck: only the lines of its control section are watched.
proc rails::watched_deck {deck prefix} {
    set start [string first "\n.control\n" "\n$deck"]
    set end [string first "\n.endc" "\n$deck" [expr {max($start, 0)}]]
    if {$start < 0 || $end < 0} {
        return -code error "the deck has no .control ... .endc section to watch"
    }
    lassign [watched [string range $deck $start $end-1] $prefix] control files made
    list "[string range $deck 0 $start-1]$control[string range $deck $end end]" $files $made
}

# Removes FILES from DIR ahead of a run, so that a file left by an earlier run cannot stand in
# for one that this run failed to write.
proc rails::clear {dir files} {
    foreach file $files {
        file delete [file join $dir $file]
    }
}

# Guards each of FILES in DIR, which must hold the plot of the same place in PLOTS, against
# RAILS ({LOW HIGH}).
proc rails::judge {dir files plots rails} {
    lassign $rails low high
    foreach file $files plot $plots {
        guard [file join $dir $file] $low $high {} $plot
    }
}

# the rails of a corner of the limits file: ground and its vdd
proc rails::of {corner} {
    list 0 [dict get $corner vdd]
}
