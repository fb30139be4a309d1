# LEF abstract of the drawn dac, read back from its GDS

proc lef_folder {name default} {
    if {[info exists ::env($name)] && $::env($name) ne ""} {
        return $::env($name)
    }
    return $default
}

proc lef_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# port order of subckt CELL in a SPICE text, continuation lines joined
proc subckt_ports {text cell} {
    regsub -all {\n\+} $text " " joined
    foreach line [split $joined \n] {
        if {[string tolower [lindex $line 0]] eq ".subckt" && [lindex $line 1] eq $cell} {
            return [lmap word [lrange $line 2 end] {if {[string first = $word] >= 0} break; set word}]
        }
    }
    error "no .subckt $cell in the schematic"
}

proc lef_main {} {
    set gds [file join [lef_folder LAYOUT_OUT build/layout] dac.gds]
    set schematic [file join [lef_folder SPICE_OUT build/spice] dac.spice]
    set folder [lef_folder LEF_OUT build/lef]
    foreach path [list $gds $schematic] {
        if {![file readable $path]} {
            error "$path cannot be read (make layout builds it)"
        }
    }
    set ports [subckt_ports [lef_text $schematic] dac]

    # The GDS keeps the pin labels but not Magic's port numbers, so readspice numbers them in the
    # schematic's order before the abstract is written.
    gds read $gds
    load dac
    readspice $schematic
    load dac

    file mkdir $folder
    set target [file join $folder dac.lef]
    set partial [file join $folder dac.partial.lef]
    file delete $partial
    lef write $partial -hide
    if {![file exists $partial]} {
        error "Magic wrote no $partial"
    }

    # every port of the schematic must come out as a pin, in its order
    set pins [regexp -all -inline -line {^\s*PIN\s+(\S+)\s*$} [lef_text $partial]]
    set names [lmap {- name} $pins {set name}]
    if {$names ne $ports} {
        error "the abstract's pins ($names) are not the schematic's ports ($ports)"
    }
    file rename -force $partial $target
    puts "dac: LEF abstract with [llength $names] pins in $target"
}

if {[catch lef_main message]} {
    puts stderr "lef: $message"
    exit 1
}
exit 0
