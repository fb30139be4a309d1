# SPICE netlister: kit devices from a sizing record, subcircuits and the files they go into

source [file join [file dirname [info script]] record.tcl]

# ports of every cell, in order, which the block's own netlister fills in
namespace eval netlist {
    variable ports
    if {![info exists ports]} {
        set ports {}
    }
}

# one kit device; w is the total over nf fingers, and the schematic carries it as one device
proc netlist::device {sizing instance role terminals} {
    set fields [record::device $sizing $role]
    set kind [dict get $fields kind]
    set w [dict get $fields w]
    set l [dict get $fields l]
    if {[string match res_* $kind]} {
        return "X$instance $terminals sky130_fd_pr__$kind l=$l"
    }
    return "X$instance $terminals sky130_fd_pr__$kind w=$w l=$l"
}

# a subcircuit NAME with the ports of CELL (default NAME itself)
proc netlist::subckt {name body {cell ""}} {
    variable ports
    if {$cell eq ""} {
        set cell $name
    }
    set text ".subckt $name [dict get $ports $cell]\n"
    append text [join $body \n] \n
    append text ".ends $name\n"
    return $text
}

# .nodeset of VOLTAGES ({NODE VOLTS ...})
proc netlist::nodeset_line {voltages} {
    set values {}
    dict for {node value} $voltages {
        lappend values "v($node)=$value"
    }
    return ".nodeset [join $values]\n"
}

# Writes TEXTS ({NAME TEXT ...}) into DIR, each through a temporary file; returns the paths
proc netlist::write_texts {dir texts} {
    file mkdir $dir
    set written {}
    dict for {name text} $texts {
        set path [file join $dir $name]
        set channel [open $path.tmp w]
        puts -nonewline $channel $text
        close $channel
        file rename -force $path.tmp $path
        lappend written $path
    }
    return $written
}
