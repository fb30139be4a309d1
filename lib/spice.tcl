# ngspice runs at the specification's corners

package require json
source [file join [file dirname [file normalize [info script]]] kit.tcl]
source [file join [file dirname [file normalize [info script]]] ngspice.tcl]

namespace eval spice {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

# the tables of one array (corner or spec) of the limits file, read through Python's tomllib.
# A file that is not TOML gives one line with the parser's reason and position, never a traceback.
proc spice::tables {limitsfile key} {
    if {![file readable $limitsfile]} {
        return -code error "limits file $limitsfile cannot be read"
    }
    set script {import json, sys, tomllib
def answer(word, text):
    print(word, text)
    sys.exit(0)
try:
    with open(sys.argv[1], "rb") as f:
        data = tomllib.load(f)
except tomllib.TOMLDecodeError as e:
    answer("error", str(e))
except UnicodeDecodeError as e:
    answer("error", f"not UTF-8 text: byte 0x{e.object[e.start]:02x} at offset {e.start}")
except OSError as e:
    answer("error", e.strerror)
value = data.get(sys.argv[2], [])
if not isinstance(value, list) or not all(isinstance(t, dict) for t in value):
    answer("error", f"'{sys.argv[2]}' is not an array of tables")
try:
    answer("ok", json.dumps(value, allow_nan=False))
except ValueError:
    answer("error", f"'{sys.argv[2]}' holds nan or inf")}
    if {[catch {exec python3 -c $script $limitsfile $key 2>@1} text]} {
        # python3 missing or dying: the last line of what it printed is the reason
        set lines [lsearch -all -inline -not -exact [split [string trim $text] \n] "child process exited abnormally"]
        return -code error "limits file $limitsfile: python3 failed: [lindex $lines end]"
    }
    set word [lindex [split $text] 0]
    set rest [string range $text [string length $word]+1 end]
    if {$word eq "error"} {
        return -code error "limits file $limitsfile: $rest"
    }
    if {$word ne "ok" || [string first \n $text] >= 0} {
        return -code error "limits file $limitsfile: unexpected answer from the reader: [lindex [split $text \n] 0]"
    }
    json::json2dict $rest
}

# PATH as the project names it, relative to its root, for the first lines of generated files
proc spice::relative {path} {
    variable root
    set path [file normalize $path]
    if {[string first $root/ $path] == 0} {
        return [string range $path [string length $root/] end]
    }
    return $path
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

# Runs DECK in DIR with one thread and returns the figures it printed as "name = value". With
# RAILS ({LOW HIGH}, see rails::guard) every op, dc and tran of its control section is held to them.
proc spice::run {dir deck {rails {}}} {
    file mkdir $dir
    set files {}
    set plots {}
    if {[llength $rails]} {
        lassign [rails::watched_deck $deck rails] deck files plots
        rails::clear $dir $files
    }
    set channel [open [file join $dir run.sp] w]
    puts $channel $deck
    close $channel
    set figures [ngspice::figures [ngspice::batch $dir run.sp run.log]]
    rails::judge $dir $files $plots $rails
    return $figures
}

# A bench deck's text with $ROOT standing for the project's folder, as sign-off writes it.
proc spice::bench_text {path} {
    variable root
    if {[catch {open $path r} channel]} {
        return -code error "bench $path cannot be read"
    }
    set text [read $channel]
    close $channel
    string map [list {$ROOT} $root] $text
}

# The bench split into the lines ahead of .control, its title first, and the control lines.
proc spice::split_bench {benchfile} {
    set lines [split [bench_text $benchfile] \n]
    set start [lsearch -regexp $lines {^\s*\.control\s*$}]
    set end [lsearch -regexp $lines {^\s*\.endc\s*$}]
    if {$start < 1 || $end < $start} {
        return -code error "bench $benchfile has no .control ... .endc section after its title"
    }
    list [lrange $lines 0 $start-1] [join [lrange $lines $start+1 $end-1] \n]
}

# The lines ahead of a bench's .control (see split_bench) with HEADER and INCLUDES put in after its
# title, as sign-off writes a bench's deck.
proc spice::bench_deck {circuit header includes} {
    string cat [lindex $circuit 0] \n $header $includes [join [lrange $circuit 1 end] \n]
}

# the lines of a run's log; a log that cannot be read or that reports an ngspice failure fails
proc spice::log_lines {log} {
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
    return $lines
}

# The figures of a run's log that must hold every one of NAMES; a line that reports an ngspice
# failure, a missing figure or one that is not a number fails.
proc spice::log_figures {log names} {
    set lines [log_lines $log]
    set figures [ngspice::figures $lines]
    foreach name $names {
        if {![dict exists $figures $name]} {
            return -code error "$log printed no $name"
        }
    }
    return $figures
}
