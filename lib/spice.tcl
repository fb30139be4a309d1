# ngspice runs at the specification's corners

package require json

namespace eval spice {
    variable kit [file join $::env(PDK_ROOT) sky130A libs.tech combined]
}

# the specification's corners, read from the limits file through Python's tomllib
proc spice::corners {limitsfile} {
    if {![file readable $limitsfile]} {
        return -code error "limits file $limitsfile cannot be read"
    }
    set script {import json, sys, tomllib
with open(sys.argv[1], "rb") as f:
    print(json.dumps(tomllib.load(f).get("corner", [])))}
    if {[catch {exec python3 -c $script $limitsfile 2>@1} text]} {
        return -code error "limits file $limitsfile: $text"
    }
    set result {}
    foreach corner [json::json2dict $text] {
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

# one corner of the limits file by name
proc spice::corner {limitsfile name} {
    foreach corner [corners $limitsfile] {
        if {[dict get $corner name] eq $name} {
            return $corner
        }
    }
    return -code error "limits file $limitsfile has no corner '$name'"
}

# The kit's corner section expanded into its includes, which ngspice reads far faster than .lib.
proc spice::header {corner} {
    variable kit
    set process [dict get $corner process]
    if {$process ni {tt ss ff sf fs}} {
        return -code error "corner [dict get $corner name]: unknown process '$process'"
    }
    set res [expr {[dict exists $corner res] ? [dict get $corner res] : "nom"}]
    set cap [expr {[dict exists $corner cap] ? [dict get $corner cap] : "nom"}]
    set rescap [dict get {nom typical high high low low} $res]
    set text "* [dict get $corner name]: $process, [dict get $corner vdd] V, [dict get $corner temp] C\n"
    foreach param {MC_MM_SWITCH MC_PR_SWITCH} {
        append text ".param $param=0\n"
    }
    foreach param {corner_factor process_mc_factor mismatch_factor} {
        append text ".param $param=1\n"
    }
    set files [list \
        continuous/parameters_fet_$process.spice \
        continuous/parameters_res_$res.spice \
        continuous/parameters_cap_$cap.spice \
        continuous/models_global.spice continuous/models_fet.spice continuous/models_bjt.spice \
        continuous/models_diodes.spice continuous/models_resistors.spice continuous/models_capacitors.spice \
        corners/$process.spice corners/$process/specialized_cells.spice \
        rescap/res_${rescap}__cap_${rescap}.spice rescap/res_${rescap}__cap_${rescap}__lin.spice]
    foreach file $files {
        append text ".include [file join $kit $file]\n"
    }
    append text ".temp [dict get $corner temp]\n.param vdd=[dict get $corner vdd]\n"
    if {[dict exists $corner params]} {
        dict for {name value} [dict get $corner params] {
            append text ".param $name=$value\n"
        }
    }
    return $text
}

# Runs DECK in DIR with one thread and returns the figures it printed as "name = value".
proc spice::run {dir deck} {
    file mkdir $dir
    set path [file join $dir run.sp]
    set channel [open $path w]
    puts $channel $deck
    close $channel
    # ngspice drops side files such as bsim4v5.out into its working folder, so it runs in DIR
    set here [pwd]
    cd $dir
    set code [catch {exec ngspice -b run.sp >& run.log < /dev/null} message]
    cd $here
    if {$code} {
        return -code error "ngspice failed in $dir: $message (see run.log)"
    }
    set channel [open [file join $dir run.log] r]
    set log [read $channel]
    close $channel
    if {[regexp -line {^.*(Error|error:|failed|Fatal).*$} $log line]} {
        return -code error "ngspice reported an error in $dir: $line"
    }
    set figures {}
    foreach line [split $log \n] {
        if {[regexp {^\s*([A-Za-z_][\w.\[\]@()]*)\s*=\s*(\S+)\s*$} $line -> name value]} {
            if {![string is double -strict $value]} {
                return -code error "ngspice printed $name = $value in $dir, not a number"
            }
            dict set figures [string tolower $name] $value
        }
    }
    return $figures
}
