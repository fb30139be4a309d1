# VBE and dVBE of the bandgap's PNP against emitter current and temperature at every process

source [file join [file dirname [file dirname [file normalize [info script]]]] spice.tcl]
source [file join [file dirname [file dirname [file normalize [info script]]]] rst.tcl]

namespace eval bgr {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable device sky130_fd_pr__pnp_05v5_W3p40L3p40
    variable units 8
    variable currents_ua {0.5 1 2 5 10 20}
    variable temperatures {-40 27 125}

    # hand check of dVBE against kT/q ln 8 at the current of the core's diodes
    variable check_ua 1
    variable check_temperatures {27 125}
    variable check_pct 2

    # captions that the reader finds the tables by
    variable captions {
        corners "Corners of each process, with the rails that hold every node:"
        vbe     "VBE (mV) of one unit against emitter current:"
        dvbe    "dVBE (mV) of one unit against eight at the same total current:"
        check   "dVBE against kT/q ln 8 (%) at every current:"
    }

    # reports already read, by path
    variable loaded {}
}

proc bgr::default_report {} {
    variable root
    file join $root design bgr characterisation.rst
}

proc bgr::number {value} {
    expr {[string is double -strict $value] && ![regexp -nocase {nan|inf} $value]}
}

# kT/q ln UNITS in mV at TEMP (C)
proc bgr::ideal_mv {temp} {
    variable units
    expr {1.380649e-23 * ($temp + 273.15) / 1.602176634e-19 * log($units) * 1e3}
}

# corners

# One corner per process of the kit, with the res and cap corners that the limits file gives that
# process (nom where it has no corner) and the file's lowest supply as the top rail.
proc bgr::process_corners {limitsfile} {
    set corners [spice::corners $limitsfile]
    foreach corner $corners {
        if {![number [dict get $corner vdd]] || [dict get $corner vdd] <= 0} {
            return -code error "limits file $limitsfile: corner [dict get $corner name] has vdd '[dict get $corner vdd]', not a positive number"
        }
    }
    set lowest [tcl::mathfunc::min {*}[lmap corner $corners {dict get $corner vdd}]]

    set result {}
    foreach process $kit::processes {
        set chosen {}
        set from ""
        foreach corner $corners {
            if {[dict get $corner process] ne $process} {
                continue
            }
            set pair {}
            foreach kind {res cap} {
                lappend pair [expr {[dict exists $corner $kind] ? [dict get $corner $kind] : "nom"}]
            }
            if {$from ne "" && $pair ne $chosen} {
                return -code error "limits file $limitsfile: corners $from and [dict get $corner name] of process $process have res and cap '$chosen' and '$pair', and the characterisation takes one pair per process"
            }
            set chosen $pair
            set from [dict get $corner name]
        }
        if {$from eq ""} {
            set chosen {nom nom}
        }
        lassign $chosen res cap
        dict set result $process [dict create name $process process $process vdd $lowest temp 27 res $res cap $cap]
    }
    return $result
}

# bench

# The kit's subcircuit carries mult only into its mismatch draw, so the array is eight instances.
proc bgr::deck {corner currents_ua} {
    variable device
    variable units
    set deck "* $device, VBE of one unit and of $units in parallel at [dict get $corner process], [dict get $corner temp] C\n"
    append deck [kit::header $corner]

    set index 0
    foreach current $currents_ua {
        incr index
        set amperes [format %.6e [expr {$current * 1e-6}]]
        append deck "Iunit$index 0 unit$index dc $amperes\n"
        append deck "Xunit$index 0 0 unit$index $device\n"
        append deck "Iarray$index 0 array$index dc $amperes\n"
        for {set unit 1} {$unit <= $units} {incr unit} {
            append deck "Xarray${index}_$unit 0 0 array$index $device\n"
        }
    }

    append deck ".control\nset num_threads=1\nset numdgt=10\nop\n"
    for {set index 1} {$index <= [llength $currents_ua]} {incr index} {
        append deck "let vbe_unit$index = v(unit$index)\nlet vbe_array$index = v(array$index)\n"
        append deck "print vbe_unit$index vbe_array$index\n"
    }
    append deck ".endc\n.end\n"
}

# VBE of the unit and of the array (V) at each of COUNT currents from a run's log
proc bgr::read_log {log count} {
    set names {}
    for {set index 1} {$index <= $count} {incr index} {
        lappend names vbe_unit$index vbe_array$index
    }
    set figures [spice::log_figures $log $names]
    set result {unit {} array {}}
    for {set index 1} {$index <= $count} {incr index} {
        foreach kind {unit array} {
            set value [dict get $figures vbe_$kind$index]
            if {$value <= 0} {
                return -code error "$log: vbe_$kind$index = $value, where a diode on its forward current sits above VSS"
            }
            dict lappend result $kind $value
        }
    }
    return $result
}

# Simulates CORNER (a dict for kit::header) at CURRENTS_UA in DIR and returns unit_mv, array_mv
# and dvbe_mv, each a list in the order of the currents.
proc bgr::measure {corner currents_ua dir} {
    foreach current $currents_ua {
        if {![number $current] || $current <= 0} {
            return -code error "emitter current '$current' uA is not a positive number"
        }
    }
    spice::run $dir [deck $corner $currents_ua] [rails::of $corner]
    set volts [read_log [file join $dir run.log] [llength $currents_ua]]
    set result {}
    foreach unit [dict get $volts unit] array [dict get $volts array] {
        dict lappend result unit_mv [expr {$unit * 1e3}]
        dict lappend result array_mv [expr {$array * 1e3}]
        dict lappend result dvbe_mv [expr {($unit - $array) * 1e3}]
    }
    return $result
}

# Every process at every temperature, one deck each under WORKDIR. The result holds currents,
# temperatures, corners (process -> corner) and vbe and dvbe (process -> temperature -> list in mV).
proc bgr::characterise {limitsfile workdir {progress {}}} {
    variable currents_ua
    variable temperatures
    set corners [process_corners $limitsfile]
    set data [dict create currents $currents_ua temperatures $temperatures corners $corners vbe {} dvbe {}]
    dict for {process corner} $corners {
        foreach temp $temperatures {
            if {[llength $progress]} {
                {*}$progress "characterise: $process at $temp C"
            }
            dict set corner temp $temp
            set dir [file join $workdir ${process}_$temp]
            if {[catch {measure $corner $currents_ua $dir} result]} {
                return -code error "process $process at $temp C: $result"
            }
            dict set data vbe $process $temp [dict get $result unit_mv]
            dict set data dvbe $process $temp [dict get $result dvbe_mv]
        }
    }
    return $data
}

# checks

# VBE must rise with current and fall with temperature, and dVBE must rise with temperature.
proc bgr::sanity {data} {
    set currents [dict get $data currents]
    set temperatures [lsort -real [dict get $data temperatures]]
    set failures {}
    dict for {process rows} [dict get $data vbe] {
        foreach temp $temperatures {
            set values [dict get $rows $temp]
            for {set index 1} {$index < [llength $values]} {incr index} {
                if {[lindex $values $index] <= [lindex $values $index-1]} {
                    lappend failures [format "%s at %s C: VBE %.3f mV at %s uA is not above %.3f mV at %s uA" \
                        $process $temp [lindex $values $index] [lindex $currents $index] \
                        [lindex $values $index-1] [lindex $currents $index-1]]
                }
            }
        }
        for {set index 1} {$index < [llength $temperatures]} {incr index} {
            set cold [lindex $temperatures $index-1]
            set hot [lindex $temperatures $index]
            foreach current $currents high [dict get $rows $cold] low [dict get $rows $hot] {
                if {$low >= $high} {
                    lappend failures [format "%s at %s uA: VBE %.3f mV at %s C is not below %.3f mV at %s C" \
                        $process $current $low $hot $high $cold]
                }
            }
            foreach current $currents low [dict get $data dvbe $process $cold] high [dict get $data dvbe $process $hot] {
                if {$high <= $low} {
                    lappend failures [format "%s at %s uA: dVBE %.3f mV at %s C is not above %.3f mV at %s C" \
                        $process $current $high $hot $low $cold]
                }
            }
        }
    }
    return $failures
}

# dVBE against kT/q ln 8 at every process, temperature and current: rows of process, temp,
# ideal_mv and deviation_pct (a list in the order of the currents)
proc bgr::hand_rows {data} {
    set rows {}
    dict for {process values} [dict get $data dvbe] {
        foreach temp [dict get $data temperatures] {
            set ideal [ideal_mv $temp]
            set deviations [lmap dvbe [dict get $values $temp] {expr {100.0 * ($dvbe / $ideal - 1)}}]
            lappend rows [dict create process $process temp $temp ideal_mv $ideal deviation_pct $deviations]
        }
    }
    return $rows
}

# the hand check's failures: dVBE at check_ua more than check_pct from kT/q ln 8 at each of
# check_temperatures
proc bgr::hand_check {data} {
    variable check_ua
    variable check_temperatures
    variable check_pct
    set column [lsearch -real [dict get $data currents] $check_ua]
    if {$column < 0} {
        return [list "the hand check at $check_ua uA cannot run: the table has no column at $check_ua uA"]
    }
    set failures {}
    foreach temp $check_temperatures {
        if {[lsearch -real [dict get $data temperatures] $temp] < 0} {
            lappend failures "the hand check at $temp C cannot run: the table has no rows at $temp C"
        }
    }
    foreach row [hand_rows $data] {
        dict with row {}
        if {[lsearch -real $check_temperatures $temp] < 0} {
            continue
        }
        set deviation [lindex $deviation_pct $column]
        if {abs($deviation) > $check_pct} {
            lappend failures [format "%s at %s C: dVBE at %s uA lies %+.2f%% from kT/q ln 8 (%.3f mV), past %g%%" \
                $process $temp $check_ua $deviation $ideal_mv $check_pct]
        }
    }
    return $failures
}

proc bgr::failures {data} {
    concat [sanity $data] [hand_check $data]
}

# report

proc bgr::current_title {current} {
    return "$current uA"
}

# the table of QUANTITY, a row per process and temperature and a column per current
proc bgr::grid {data quantity format} {
    set columns {process Process %s temp "T (C)" %s}
    set index 0
    foreach current [dict get $data currents] {
        lappend columns c$index [current_title $current] $format
        incr index
    }
    set rows {}
    dict for {process values} [dict get $data $quantity] {
        foreach temp [dict get $data temperatures] {
            set row [dict create process $process temp $temp]
            set index 0
            foreach value [dict get $values $temp] {
                dict set row c$index $value
                incr index
            }
            lappend rows $row
        }
    }
    rst::table $columns $rows
}

proc bgr::report_text {data limitsfile} {
    variable device
    variable units
    variable captions
    variable check_ua
    variable check_temperatures
    variable check_pct

    set text ".. Generated by nascent-sizer bgr characterise from [spice::relative $limitsfile]; do not edit.\n\n"
    append text "We run one $device with its base and collector on VSS from an ideal\n"
    append text "current into its emitter, and an array of $units in parallel from the same current, so the two\n"
    append text "run at current densities of $units to 1. VBE is the single unit's emitter voltage at the\n"
    append text "operating point, and dVBE is that less the array's. The kit moves the PNP's beta with the\n"
    append text "process and its saturation current with the resistor corner, so each process runs with the\n"
    append text "res and cap corners that the limits file gives it.\n\n"

    append text [dict get $captions corners] \n\n
    set rows {}
    dict for {process corner} [dict get $data corners] {
        lappend rows [dict create process $process res [dict get $corner res] cap [dict get $corner cap] \
            rails "0 to [dict get $corner vdd]"]
    }
    append text [rst::table {process Process %s res Res %s cap Cap %s rails "Rails (V)" %s} $rows] \n\n

    append text [dict get $captions vbe] \n\n [grid $data vbe %.3f] \n\n
    append text [dict get $captions dvbe] \n\n [grid $data dvbe %.3f] \n\n

    append text [dict get $captions check] \n\n
    set columns {process Process %s temp "T (C)" %s ideal_mv "kT/q ln 8 (mV)" %.3f}
    set index 0
    foreach current [dict get $data currents] {
        lappend columns c$index [current_title $current] %+.2f
        incr index
    }
    set rows {}
    foreach row [hand_rows $data] {
        set index 0
        foreach deviation [dict get $row deviation_pct] {
            dict set row c$index $deviation
            incr index
        }
        lappend rows $row
    }
    append text [rst::table $columns $rows] \n\n

    set column [lsearch -real [dict get $data currents] $check_ua]
    set judged [lmap row [hand_rows $data] {
        expr {[lsearch -real $check_temperatures [dict get $row temp]] >= 0 && $column >= 0
            ? [lindex [dict get $row deviation_pct] $column] : [continue]}
    }]
    append text "The core's diodes run at about $check_ua uA, where dVBE must lie within $check_pct% of kT/q ln 8 at\n"
    append text "[join $check_temperatures { and }] C."
    if {[llength $judged]} {
        append text [format " It lies %+.2f%% to %+.2f%% from it there over the processes." \
            [tcl::mathfunc::min {*}$judged] [tcl::mathfunc::max {*}$judged]]
    }
    append text "\n\ndVBE runs above kT/q ln 8 even at low current. The model's reverse Early voltage (VAR) cuts\n"
    append text "the collector current more at the single unit's higher VBE, and its base recombination current\n"
    append text "(ISE) takes a larger share of each array unit's smaller current. Above a few uA the\n"
    append text "high-injection knee (IKF) adds to it, so the bandgap's sizing should take dVBE from the table\n"
    append text "above rather than from kT/q ln 8.\n"
    return $text
}

# Writes TEXT to FILE through a temporary file, so that a failed write leaves the old one.
proc bgr::write_report {file text} {
    file mkdir [file dirname $file]
    set partial $file.partial
    set channel [open $partial w]
    puts -nonewline $channel $text
    close $channel
    file rename -force $partial $file
    return $file
}

# reader

# The simple table that follows CAPTION in LINES, as a list of rows, the header first, each a
# list of cells cut at the columns of its rules.
proc bgr::table_after {lines caption file} {
    set start [lsearch -exact $lines $caption]
    if {$start < 0} {
        return -code error "report $file has no table '$caption'"
    }
    set number [expr {$start + 1}]
    while {$number < [llength $lines] && [string trim [lindex $lines $number]] eq ""} {
        incr number
    }
    set rule [lindex $lines $number]
    if {![regexp {^=+( +=+)*$} $rule]} {
        return -code error "report $file: the table '$caption' does not begin with a rule at line [expr {$number + 1}]"
    }
    set spans {}
    foreach span [regexp -all -inline -indices {=+} $rule] {
        lappend spans [lindex $span 0]
    }
    set rows {}
    set rules 1
    for {incr number} {$number < [llength $lines]} {incr number} {
        set line [lindex $lines $number]
        if {$line eq $rule} {
            incr rules
            if {$rules == 3} {
                break
            }
            continue
        }
        if {[string trim $line] eq ""} {
            break
        }
        set cells {}
        foreach from $spans to [lrange $spans 1 end] {
            set end [expr {$to eq "" ? "end" : $to - 1}]
            lappend cells [string trim [string range $line $from $end]]
        }
        lappend rows [list [expr {$number + 1}] $cells]
    }
    if {$rules != 3} {
        return -code error "report $file: the table '$caption' does not end with its closing rule"
    }
    return $rows
}

# Process, temperature and one figure per current from a table of the report, checked for
# garbled and missing cells. Returns {currents VALUES} with VALUES process -> temperature -> list.
proc bgr::read_grid {lines caption file} {
    set rows [table_after $lines $caption $file]
    lassign [lindex $rows 0] number header
    if {[lrange $header 0 1] ne {Process {T (C)}} || [llength $header] < 4} {
        return -code error "report $file: the table '$caption' has the header '[join $header {, }]' at line $number, not Process, T (C) and two currents or more"
    }
    set currents {}
    foreach title [lrange $header 2 end] {
        if {![regexp {^(\S+) uA$} $title -> current] || ![number $current] || $current <= 0} {
            return -code error "report $file: '$title' in the header of '$caption' is not a current in uA"
        }
        if {[llength $currents] && $current <= [lindex $currents end]} {
            return -code error "report $file: the currents of '$caption' do not rise at '$title'"
        }
        lappend currents $current
    }
    set values {}
    foreach entry [lrange $rows 1 end] {
        lassign $entry number cells
        set figures [lrange $cells 2 end]
        lassign $cells process temp
        foreach cell [list $temp {*}$figures] {
            if {$process eq "" || ![number $cell]} {
                return -code error "report $file: line $number of '$caption' holds '$cell' where a number belongs"
            }
        }
        if {[dict exists $values $process $temp]} {
            return -code error "report $file: '$caption' has two rows for $process at $temp C"
        }
        dict set values $process $temp $figures
    }
    if {![dict size $values]} {
        return -code error "report $file: the table '$caption' has no rows"
    }
    list $currents $values
}

# The data of a report that characterise wrote, in the form that characterise returns, held to
# the same checks of order and completeness.
proc bgr::read_report {file} {
    if {[catch {open $file r} channel]} {
        return -code error "report $file cannot be read"
    }
    set text [read $channel]
    close $channel
    parse_report $text $file
}

# the same for the TEXT of a report, FILE naming it in messages
proc bgr::parse_report {text file} {
    variable captions
    set lines [split $text \n]

    lassign [read_grid $lines [dict get $captions vbe] $file] currents vbe
    lassign [read_grid $lines [dict get $captions dvbe] $file] other dvbe
    if {$other ne $currents} {
        return -code error "report $file: the dVBE table has the currents $other, the VBE table $currents"
    }
    set temperatures [lsort -real [dict keys [lindex [dict values $vbe] 0]]]
    foreach {name table} [list VBE $vbe dVBE $dvbe] {
        dict for {process rows} $table {
            if {[lsort -real [dict keys $rows]] ne $temperatures} {
                return -code error "report $file: the $name table has $process at [join [lsort -real [dict keys $rows]] {, }] C, not at [join $temperatures {, }] C"
            }
        }
    }
    if {[lsort [dict keys $vbe]] ne [lsort [dict keys $dvbe]]} {
        return -code error "report $file: the VBE table has [join [dict keys $vbe] {, }] and the dVBE table [join [dict keys $dvbe] {, }]"
    }

    set data [dict create currents $currents temperatures $temperatures vbe $vbe dvbe $dvbe]
    set failures [sanity $data]
    if {[llength $failures]} {
        return -code error "report $file: [lindex $failures 0][expr {[llength $failures] > 1 ? " (and [expr {[llength $failures] - 1}] more)" : ""}]"
    }
    return $data
}

# The data of FILE (default the design's report), parsed again only when its text changes.
proc bgr::table {{file ""}} {
    variable loaded
    if {$file eq ""} {
        set file [default_report]
    }
    set file [file normalize $file]
    if {[catch {open $file r} channel]} {
        return -code error "report $file cannot be read (nascent-sizer bgr characterise writes it)"
    }
    set text [read $channel]
    close $channel
    if {![dict exists $loaded $file] || [dict get $loaded $file text] ne $text} {
        dict set loaded $file [dict create text $text data [parse_report $text $file]]
    }
    dict get $loaded $file data
}

# lookup

# QUANTITY (vbe or dvbe, mV) of DATA at PROCESS, TEMP (one of the table's) and CURRENT_UA, linear
# in the logarithm of the current between the table's currents. No current outside them is given.
proc bgr::interpolate {data quantity process temp current_ua} {
    if {![dict exists $data $quantity $process]} {
        return -code error "the characterisation has no process '$process' (it has [join [dict keys [dict get $data $quantity]] {, }])"
    }
    set rows [dict get $data $quantity $process]
    set found ""
    if {[number $temp]} {
        foreach key [dict keys $rows] {
            if {$key == $temp} {
                set found $key
            }
        }
    }
    if {$found eq ""} {
        return -code error "the characterisation has no rows at '$temp' C (it has [join [dict get $data temperatures] {, }] C)"
    }
    set values [dict get $rows $found]
    set currents [dict get $data currents]
    if {![number $current_ua] || $current_ua < [lindex $currents 0] || $current_ua > [lindex $currents end]} {
        return -code error "emitter current '$current_ua' uA lies outside the characterisation's [lindex $currents 0] to [lindex $currents end] uA"
    }
    for {set index 1} {$index < [llength $currents]} {incr index} {
        if {$current_ua <= [lindex $currents $index]} {
            break
        }
    }
    set low [lindex $currents $index-1]
    set high [lindex $currents $index]
    set share [expr {log(double($current_ua) / $low) / log(double($high) / $low)}]
    expr {[lindex $values $index-1] + $share * ([lindex $values $index] - [lindex $values $index-1])}
}

# VBE (mV) of one unit at CURRENT_UA of emitter current, from the report FILE (default the design's)
proc bgr::vbe_mv {process temp current_ua {file ""}} {
    interpolate [table $file] vbe $process $temp $current_ua
}

# dVBE (mV) of one unit against eight at CURRENT_UA of total current each, from the report FILE
proc bgr::dvbe_mv {process temp current_ua {file ""}} {
    interpolate [table $file] dvbe $process $temp $current_ua
}

# command

proc bgr::characterise_command {arguments} {
    variable root
    variable device
    variable units
    variable currents_ua
    variable temperatures
    variable check_ua
    variable check_temperatures
    variable check_pct
    set given [::options $arguments [dict create \
        limits [file join $root signoff bgr.limits.toml] \
        work [file join $root build bgr characterise] \
        out [default_report]]]
    if {$given eq "help"} {
        puts "usage: nascent-sizer bgr characterise \[--limits FILE\] \[--work DIR\] \[--out FILE\]
runs one $device and $units in parallel, each a diode to VSS on an ideal
emitter current of [join $currents_ua {, }] uA, at [join $temperatures {, }] C at every process of the kit, with the res
and cap corners that the limits file (default signoff/bgr.limits.toml) gives each process and its
lowest supply as the rails. Prints VBE and dVBE and checks dVBE at $check_ua uA against kT/q ln $units at
[join $check_temperatures { and }] C within $check_pct%. One deck per process and temperature under --work (default
build/bgr/characterise). Writes the report (default design/bgr/characterisation.rst) only when
every run and check passes, and exits 1 otherwise."
        exit 0
    }
    set out [dict get $given out]
    if {[catch {characterise [dict get $given limits] [dict get $given work] {puts stderr}} data]} {
        ::die $data
    }
    set text [report_text $data [dict get $given limits]]
    set failures [failures $data]
    if {[llength $failures]} {
        puts stderr "characterise: $out is left as it was"
    } elseif {[catch {write_report $out $text} message]} {
        ::die "cannot write $out: $message"
    } else {
        puts stderr "characterise: wrote $out"
    }
    ::report characterise $text $failures
}
