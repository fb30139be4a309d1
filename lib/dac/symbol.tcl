# The xschem symbol of a cell against its SPICE subcircuit

source [file join [file dirname [file normalize [info script]]] handcalc.tcl]

namespace eval symbol {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable program xschem
    # fields that follow the tag of each record of an xschem file, the property string last
    # (P is read apart, because its point count sets its length)
    variable fields {v 1 G 1 K 1 V 1 S 1 E 1 F 1 L 6 B 6 A 7 T 8 N 5 C 6}
}

proc symbol::text {path what} {
    if {![file isfile $path] || ![file readable $path]} {
        return -code error "$what $path cannot be read"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# An xschem property string (key=value or key="value", apart by white space) as a dict
proc symbol::properties {text} {
    set result {}
    set rest [string trim $text]
    while {$rest ne ""} {
        if {![regexp {^([A-Za-z_][\w.]*)=("(?:[^"\\]|\\.)*"|[^\s"]*)(.*)$} $rest -> key value rest]} {
            return -code error "'[lindex [split $rest \n] 0]' is not key=value"
        }
        if {[string index $value 0] eq "\""} {
            set value [string range $value 1 end-1]
        }
        dict set result $key $value
        set rest [string trimleft $rest]
    }
    return $result
}

# The records of an xschem file, each a list of its tag and fields. The file format nests its
# property strings in braces as Tcl does, so a file is read as a Tcl list.
proc symbol::records {path} {
    variable fields
    set text [text $path symbol]
    if {[catch {llength $text}]} {
        return -code error "symbol $path is garbled: its braces do not balance"
    }
    if {[lindex $text 0] ne "v" || ![string match "xschem version=*" [lindex $text 1]]} {
        return -code error "symbol $path is not an xschem file: it does not begin with v {xschem version=...}"
    }
    set records {}
    set index 0
    set count [llength $text]
    while {$index < $count} {
        set tag [lindex $text $index]
        if {$tag eq "P"} {
            set points [lindex $text $index+2]
            if {![string is integer -strict $points] || $points < 1} {
                return -code error "symbol $path is garbled: polygon with '$points' points"
            }
            set length [expr {2 * $points + 3}]
        } elseif {[dict exists $fields $tag]} {
            set length [dict get $fields $tag]
        } else {
            return -code error "symbol $path is garbled: unknown record '[string range $tag 0 19]'"
        }
        if {$index + $length >= $count} {
            return -code error "symbol $path is garbled: its last record $tag is cut short"
        }
        lappend records [lrange $text $index $index+$length]
        incr index [expr {$length + 1}]
    }
    return $records
}

# The pins of a symbol in the order of its pin boxes (B 5), which is the order of @pinlist, as a
# list of {NAME DIR}
proc symbol::pins {path} {
    set pins {}
    foreach record [records $path] {
        lassign $record tag layer
        if {$tag ne "B" || $layer ne "5"} {
            continue
        }
        set number [expr {[llength $pins] + 1}]
        foreach coordinate [lrange $record 2 5] {
            if {![string is double -strict $coordinate]} {
                return -code error "symbol $path is garbled: pin box $number has coordinate '$coordinate'"
            }
        }
        if {[catch {properties [lindex $record 6]} properties]} {
            return -code error "symbol $path is garbled: pin box $number: $properties"
        }
        foreach key {name dir} {
            if {![dict exists $properties $key] || [dict get $properties $key] eq ""} {
                return -code error "symbol $path is garbled: pin box $number has no $key"
            }
        }
        set name [dict get $properties name]
        set dir [dict get $properties dir]
        if {$dir ni {in out inout}} {
            return -code error "symbol $path is garbled: pin $name has dir=$dir, not in, out or inout"
        }
        # xschem orders @pinlist by sim_pinnumber where it is given, and this reader takes the
        # file's order, so a symbol that sets it is refused rather than misread
        if {[dict exists $properties sim_pinnumber]} {
            return -code error "symbol $path orders its pins by sim_pinnumber (pin $name), which is not read here"
        }
        if {$name in [lmap pin $pins {lindex $pin 0}]} {
            return -code error "symbol $path is garbled: pin $name is drawn twice"
        }
        lappend pins [list $name $dir]
    }
    if {![llength $pins]} {
        return -code error "symbol $path has no pins"
    }
    return $pins
}

# SPICE lines with their + continuations joined, comments left out
proc symbol::spice_lines {text} {
    set lines {}
    foreach line [split $text \n] {
        set line [string trimright $line \r]
        if {[regexp {^\s*\*} $line] || [string trim $line] eq ""} {
            continue
        }
        if {[regexp {^\s*\+(.*)$} $line -> rest] && [llength $lines]} {
            lset lines end "[lindex $lines end] $rest"
        } else {
            lappend lines $line
        }
    }
    return $lines
}

# the ports of subcircuit CELL in a SPICE file, in order
proc symbol::ports {path cell} {
    set found {}
    foreach line [spice_lines [text $path "SPICE file"]] {
        set words [regexp -all -inline {\S+} $line]
        if {[string equal -nocase [lindex $words 0] .subckt]
                && [string equal -nocase [lindex $words 1] $cell]} {
            lappend found [lmap word [lrange $words 2 end] {
                expr {[string first = $word] >= 0 || [string equal -nocase $word params:] ? [break] : $word}
            }]
        }
    }
    if {![llength $found]} {
        return -code error "SPICE file $path has no subcircuit $cell"
    }
    if {[llength $found] > 1} {
        return -code error "SPICE file $path defines subcircuit $cell [llength $found] times"
    }
    set ports [lindex $found 0]
    if {![llength $ports]} {
        return -code error "subcircuit $cell in $path has no ports"
    }
    return $ports
}

# Instance NAME of a netlist as a dict of nodes and cell; the words with = are its parameters
proc symbol::instance {path name} {
    set found {}
    foreach line [spice_lines [text $path netlist]] {
        set words [regexp -all -inline {\S+} $line]
        if {[string equal -nocase [lindex $words 0] $name]} {
            lappend found [lmap word [lrange $words 1 end] {
                expr {[string first = $word] >= 0 ? [continue] : $word}
            }]
        }
    }
    if {![llength $found]} {
        return -code error "netlist $path has no instance $name"
    }
    if {[llength $found] > 1} {
        return -code error "netlist $path holds instance $name [llength $found] times"
    }
    set words [lindex $found 0]
    if {[llength $words] < 2} {
        return -code error "instance $name in $path has no nodes"
    }
    dict create nodes [lrange $words 0 end-1] cell [lindex $words end]
}

# The first difference of NAMES (the pins or nodes of WHAT, called KIND) from the PORTS of
# subcircuit CELL, or "" when they are equal name by name and in order
proc symbol::difference {what kind names cell ports} {
    set count [llength $names]
    set expected [llength $ports]
    for {set index 0} {$index < min($count, $expected)} {incr index} {
        if {[lindex $names $index] ne [lindex $ports $index]} {
            return "$what: $kind [expr {$index + 1}] is [lindex $names $index] where subcircuit $cell has\
                [lindex $ports $index]"
        }
    }
    if {$count < $expected} {
        return "$what: $count ${kind}s where subcircuit $cell has $expected ports, the first\
            missing being [lindex $ports $count]"
    }
    if {$count > $expected} {
        return "$what: $count ${kind}s where subcircuit $cell has $expected ports, the first\
            extra being [lindex $names $expected]"
    }
    return ""
}

# the symbol's pins against the subcircuit's ports; returns the ports
proc symbol::check_pins {symbolfile spicefile cell} {
    set ports [ports $spicefile $cell]
    set names [lmap pin [pins $symbolfile] {lindex $pin 0}]
    set difference [difference "symbol $symbolfile" pin $names $cell $ports]
    if {$difference ne ""} {
        return -code error $difference
    }
    return $ports
}

# the nodes of instance NAME in a netlist against the subcircuit's ports; returns the ports
proc symbol::check_instance {netlist name spicefile cell} {
    set ports [ports $spicefile $cell]
    set instance [instance $netlist $name]
    if {![string equal -nocase [dict get $instance cell] $cell]} {
        return -code error "netlist $netlist: instance $name calls [dict get $instance cell], not $cell"
    }
    # a netlist that defines the cell as well would stand in for the built one
    foreach line [spice_lines [text $netlist netlist]] {
        if {[regexp -nocase "^\\s*\\.subckt\\s+[string map {. \\.} $cell]\\M" $line]} {
            return -code error "netlist $netlist defines subcircuit $cell itself, where it must only call it"
        }
    }
    set difference [difference "instance $name in $netlist" node [dict get $instance nodes] $cell $ports]
    if {$difference ne ""} {
        return -code error $difference
    }
    return $ports
}

# both checks; returns the ports
proc symbol::check {symbolfile netlist name spicefile cell} {
    check_pins $symbolfile $spicefile $cell
    check_instance $netlist $name $spicefile $cell
}

# Netlists SCHEMATIC with xschem into OUTDIR, finding symbols in xschem's own devices library and
# in the folders LIBRARIES, and returns the netlist's path (OUTDIR/NAME.spice). The run's output
# is kept in OUTDIR/xschem.log.
proc symbol::netlist {schematic outdir {libraries {}}} {
    variable program
    if {![file isfile $schematic] || ![file readable $schematic]} {
        return -code error "schematic $schematic cannot be read"
    }
    set executable [auto_execok $program]
    if {$executable eq ""} {
        return -code error "xschem ($program) is not installed or not on PATH, so $schematic cannot be netlisted"
    }
    set outdir [file normalize $outdir]
    file mkdir $outdir
    set name [file rootname [file tail $schematic]].spice
    set netlist [file join $outdir $name]
    file delete $netlist

    # library path
    set rcfile [file join $outdir xschemrc]
    set channel [open $rcfile w]
    puts $channel "set XSCHEM_LIBRARY_PATH {}"
    puts $channel {append XSCHEM_LIBRARY_PATH :${XSCHEM_SHAREDIR}/xschem_library/devices}
    foreach folder $libraries {
        puts $channel [list append XSCHEM_LIBRARY_PATH :[file normalize $folder]]
    }
    close $channel

    # Where HOME has no .xschem folder, some runs exit 1 and write no netlist, so each run gets a
    # home of its own with that folder made. Runs that start together can also exit 1 unless the
    # undo buffer is kept in memory.
    set home [file join $outdir home]
    file mkdir [file join $home .xschem]
    set command [list env HOME=$home {*}$executable -n -s -q -x -r --tcl {set undo_type memory} \
        --rcfile $rcfile -o $outdir --netlist_filename $name [file normalize $schematic]]
    set code [catch {exec {*}$command 2>@1} output]
    regsub {\nchild process exited abnormally$} $output {} output
    set log [file join $outdir xschem.log]
    set channel [open $log w]
    puts $channel $output
    close $channel

    if {$code} {
        set status [lindex $::errorCode 2]
        set last [lindex [split [string trim $output] \n] end]
        switch -- [lindex $::errorCode 0] {
            CHILDSTATUS {set how "exits with code $status"}
            CHILDKILLED {set how "is killed by $status"}
            default {set how "cannot be run"}
        }
        return -code error "xschem $how on $schematic: '$last' (log $log)"
    }
    # a missing symbol is only a message, and xschem still writes the netlist and exits 0
    if {[regexp -line {Symbol not found: (.*)$} $output -> symbol]} {
        return -code error "xschem finds no symbol [string trim $symbol] for $schematic (log $log)"
    }
    if {[regexp -line {^Error: .*$} $output line]} {
        return -code error "xschem reports '$line' for $schematic (log $log)"
    }
    if {![file exists $netlist]} {
        return -code error "xschem wrote no netlist $netlist for $schematic (log $log)"
    }
    if {[regexp -line {^\*\s*(\S+) .* IS MISSING} [text $netlist netlist] -> instance]} {
        return -code error "netlist $netlist: xschem left out instance $instance, whose symbol is missing"
    }
    return $netlist
}

# A testbench netlist as a deck at CORNER on the schematic in SPICEDIR, as handcalc::bench builds
# a bench's deck: a title line, the corner's header, the cells and the nodeset, and then the
# netlist with $ROOT standing for the project's folder.
proc symbol::testbench_deck {netlist corner spicedir} {
    variable root
    set text [string map [list {$ROOT} $root] [text $netlist netlist]]
    string cat "* [file rootname [file tail $netlist]], netlisted by xschem\n" [spice::header $corner] \
        [handcalc::cells $spicedir] [handcalc::includes $spicedir] $text
}
