# The kit's corner sections and matching coefficients, read from the kit's own files

namespace eval kit {
    variable combined [file join $::env(PDK_ROOT) sky130A libs.tech combined]
    variable processes {tt ss ff sf fs}
    # resistor and capacitor corner names of the limits file against the kit's rescap files
    variable rescap {nom typical high high low low}
}

proc kit::text {file} {
    if {![file readable $file]} {
        return -code error "kit file $file cannot be read"
    }
    set channel [open $file r]
    set text [read $channel]
    close $channel
    return $text
}

proc kit::library {} {
    variable combined
    file join $combined sky130.lib.spice
}

# the lines between ".lib NAME" and ".endl NAME" of FILE
proc kit::section_lines {file name} {
    set text [text $file]
    set lines {}
    set inside 0
    foreach line [split $text \n] {
        if {!$inside} {
            if {[regexp -nocase {^\s*\.lib\s+(\S+)\s*$} $line -> found] && $found eq $name} {
                set inside 1
            }
            continue
        }
        if {[regexp -nocase {^\s*\.endl\M} $line]} {
            return $lines
        }
        lappend lines $line
    }
    if {$inside} {
        return -code error "kit file $file: section '$name' has no .endl"
    }
    return -code error "kit file $file has no section '$name'"
}

# The section of CORNER's process (or its _mm twin) with the corner's resistor and capacitor files
# in place of the section's, every include made absolute. ngspice's own .lib takes about 8 s on the
# kit file; these includes load in well under a second.
proc kit::section {corner {mismatch 0} {file ""}} {
    variable combined
    variable processes
    variable rescap
    if {$file eq ""} {
        set file [library]
    }
    set name [dict get $corner name]
    set process [dict get $corner process]
    if {$process ni $processes} {
        return -code error "corner $name: unknown process '$process' (the kit has [join $processes {, }])"
    }
    set res [expr {[dict exists $corner res] ? [dict get $corner res] : "nom"}]
    set cap [expr {[dict exists $corner cap] ? [dict get $corner cap] : "nom"}]
    foreach {kind value} [list res $res cap $cap] {
        if {![dict exists $rescap $value]} {
            return -code error "corner $name: unknown $kind corner '$value' (nom, high or low)"
        }
    }
    set section [expr {$mismatch ? "${process}_mm" : $process}]
    set lines [section_lines $file $section]

    set base [file dirname $file]
    set rescap_file res_[dict get $rescap $res]__cap_[dict get $rescap $cap]
    set swapped {res 0 cap 0 rescap 0}
    set text ""
    foreach line $lines {
        if {[regexp -nocase {^\s*\.include\s+"?([^"\s]+)"?\s*$} $line -> path]} {
            if {[regsub {parameters_res_nom\.spice$} $path parameters_res_$res.spice path]} {
                dict incr swapped res
            }
            if {[regsub {parameters_cap_nom\.spice$} $path parameters_cap_$cap.spice path]} {
                dict incr swapped cap
            }
            if {[regsub {res_typical__cap_typical} $path $rescap_file path]} {
                dict incr swapped rescap
            }
            if {[file pathtype $path] ne "absolute"} {
                set path [file join $base $path]
            }
            if {![file readable $path]} {
                return -code error "kit section $section includes $path, which cannot be read"
            }
            append text ".include $path\n"
        } elseif {[regexp -nocase {^\s*\.lib\s} $line]} {
            return -code error "kit section $section calls another section ('[string trim $line]'), which the expansion does not follow"
        } else {
            append text $line \n
        }
    }
    dict for {kind count} $swapped {
        if {$count == 0} {
            return -code error "kit section $section has no $kind corner file to replace"
        }
    }
    return $text
}

# Deck header of CORNER: the expanded section, temperature, supplies and parameters, and the seed
# of a mismatch run.
proc kit::header {corner {mismatch 0} {seed ""} {file ""}} {
    set text "* [dict get $corner name]: [dict get $corner process], [dict get $corner vdd] V, [dict get $corner temp] C"
    append text [expr {$mismatch ? ", mismatch\n" : "\n"}]
    append text [section $corner $mismatch $file]
    if {$seed ne ""} {
        append text ".option seed=$seed\n"
    }
    append text ".temp [dict get $corner temp]\n.param vdd=[dict get $corner vdd]\n"
    if {[dict exists $corner params]} {
        dict for {name value} [dict get $corner params] {
            append text ".param $name=$value\n"
        }
    }
    return $text
}

# A device's threshold mismatch coefficient in mV um. The model adds
# sw_mm_vth0_DEVICE * AGAUSS / sqrt(l*w*mult) to delvto, with l and w in um.
proc kit::avt {device} {
    variable combined
    set file [file join $combined continuous models_global.spice]
    set text [text $file]
    set name sw_mm_vth0_sky130_fd_pr__$device
    if {![regexp -line "^\\+?\\s*$name\\s*=\\s*(\\S+)" $text -> value]} {
        return -code error "kit file $file sets no $name"
    }
    if {![string is double -strict $value] || $value <= 0} {
        return -code error "kit file $file sets $name to '$value', not a positive number"
    }
    return [expr {$value * 1e3}]
}

# The instance parameters of a device's model that carry a mismatch draw (MC_MM_SWITCH).
proc kit::mismatch_terms {device} {
    variable combined
    set file [file join $combined continuous models_fet.spice]
    set text [text $file]
    set start [string first ".subckt  sky130_fd_pr__$device " $text]
    if {$start < 0} {
        set start [string first ".subckt sky130_fd_pr__$device " $text]
    }
    if {$start < 0} {
        return -code error "kit file $file has no subcircuit sky130_fd_pr__$device"
    }
    set end [string first .ends $text $start]
    set terms {}
    foreach line [split [string range $text $start $end] \n] {
        if {[regexp {^\+\s*(\w+)\s*=.*MC_MM_SWITCH} $line -> name]} {
            lappend terms $name
        }
    }
    return $terms
}

# The kit's own ngspice start-up file sets ngbehavior=hsa, the compatibility mode its models are
# written for. Sign-off's runs use it, so every run of ours starts with it as well.
namespace eval ngspice {}
set ngspice::init [kit::text [file join $::env(PDK_ROOT) sky130A libs.tech ngspice spinit]]
