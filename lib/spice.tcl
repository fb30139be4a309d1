# ngspice runs at the specification's corners

package require json
source [file join [file dirname [file normalize [info script]]] kit.tcl]
source [file join [file dirname [file normalize [info script]]] ngspice.tcl]

namespace eval spice {}

# the tables of one array (corner or spec) of the limits file, read through Python's tomllib
proc spice::tables {limitsfile key} {
    if {![file readable $limitsfile]} {
        return -code error "limits file $limitsfile cannot be read"
    }
    set script {import json, sys, tomllib
with open(sys.argv[1], "rb") as f:
    print(json.dumps(tomllib.load(f).get(sys.argv[2], [])))}
    if {[catch {exec python3 -c $script $limitsfile $key 2>@1} text]} {
        return -code error "limits file $limitsfile: $text"
    }
    json::json2dict $text
}

# the specification's corners
proc spice::corners {limitsfile} {
    set result {}
    foreach corner [tables $limitsfile corner] {
        foreach key {name process vdd temp} {
            if {![dict exists $corner $key]} {
                return -code error "limits file $limitsfile: a corner has no $key"
            }
        }
        lappend result $corner
    }
    if {![llength $result]} {
        return -code error "limits file $limitsfile has no corners"
    }
    return $result
}

# one [[spec]] row of the limits file by name, as a dict of its keys
proc spice::spec {limitsfile name} {
    foreach row [tables $limitsfile spec] {
        if {[dict exists $row name] && [dict get $row name] eq $name} {
            return $row
        }
    }
    return -code error "limits file $limitsfile has no row '$name'"
}

# one corner of the limits file by name
proc spice::corner {limitsfile name} {
    foreach corner [corners $limitsfile] {
        if {[dict get $corner name] eq $name} {
            return $corner
        }
    }
    return -code error "limits file $limitsfile has no corner '$name'"
}

# deck header of a corner on its plain section, for one-off runs
proc spice::header {corner} {
    kit::header $corner 0
}

# Runs DECK in DIR with one thread and returns the figures it printed as "name = value".
proc spice::run {dir deck} {
    file mkdir $dir
    set channel [open [file join $dir run.sp] w]
    puts $channel $deck
    close $channel
    ngspice::figures [ngspice::batch $dir run.sp run.log]
}

# The figures of a run's log that must hold every one of NAMES; a line that reports an ngspice
# failure, a missing figure or one that is not a number fails.
proc spice::log_figures {log names} {
    if {![file readable $log]} {
        return -code error "log $log cannot be read"
    }
    set channel [open $log r]
    set lines [split [read $channel] \n]
    close $channel
    set failure [ngspice::failure $lines]
    if {$failure ne ""} {
        return -code error "$log reports '$failure'"
    }
    set figures [ngspice::figures $lines]
    foreach name $names {
        if {![dict exists $figures $name]} {
            return -code error "$log printed no $name"
        }
    }
    return $figures
}
