# Co-simulation of the mash11 RTL in ngspice through d_cosim

source [file join [file dirname [info script]] modulator.tcl]

namespace eval cosim {
    # bench timing in ps, counted from each rising edge of the 100 MHz half-rate clock
    variable period 10000
    variable input_offset 6500
    variable sample_offset 2500
    variable reset_cycles 2

    # d_source columns, in the order of the stimulus file
    variable inputs {clk rst x0_7 x0_6 x0_5 x0_4 x0_3 x0_2 x0_1 x0_0 x1_7 x1_6 x1_5 x1_4 x1_3 x1_2 x1_1 x1_0}

    # nodes the deck dumps into its VCD
    variable recorded {clk rst y0_5 y0_4 y0_3 y0_2 y0_1 y0_0 y1_5 y1_4 y1_3 y1_2 y1_1 y1_0
        d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15}

    # file names inside a run folder, fixed by the deck
    variable stimulus_file stimulus.txt
    variable library_file mash11.so
    variable vcd_file outputs.vcd
}

proc cosim::check_samples {samples} {
    if {![llength $samples]} {
        return -code error "the bench needs at least one pair of samples"
    }
    modulator::check_samples $samples
}

# the time after which every sample has been recorded, in ps
proc cosim::stop_time {count} {
    variable period
    variable reset_cycles
    expr {($reset_cycles + $count / 2 + 1) * $period + $period / 4}
}

# instant at which sample K (channel K mod 2 of pair K / 2) is read, in ps
proc cosim::sample_time {k} {
    variable period
    variable reset_cycles
    variable sample_offset
    expr {($reset_cycles + $k / 2 + 1) * $period + ($k % 2) * $period / 2 + $sample_offset}
}

proc cosim::bits {value width} {
    set bits {}
    for {set bit [expr {$width - 1}]} {$bit >= 0} {incr bit -1} {
        lappend bits [expr {($value >> $bit) & 1}]
    }
    return $bits
}

# Writes the d_source file for SAMPLES: reset over the first rising edges, then one pair per
# clock cycle, each set up 3.5 ns ahead of the rising edge that takes it.
proc cosim::write_stimulus {path samples} {
    variable period
    variable input_offset
    variable reset_cycles
    variable inputs
    check_samples $samples

    set events [dict create 0 [list clk 0 rst 1 x0 0 x1 0]]
    set pairs [expr {[llength $samples] / 2}]
    for {set cycle 1} {$cycle <= $reset_cycles + $pairs + 1} {incr cycle} {
        dict lappend events [expr {$cycle * $period}] clk 1
        dict lappend events [expr {$cycle * $period + $period / 2}] clk 0
    }
    set time [expr {$reset_cycles * $period + $input_offset}]
    dict lappend events $time rst 0
    foreach {x0 x1} $samples {
        dict lappend events $time x0 $x0 x1 $x1
        incr time $period
    }

    set state [dict create]
    set channel [open $path w]
    puts $channel "* time $inputs"
    foreach time [lsort -integer [dict keys $events]] {
        set state [dict merge $state [dict get $events $time]]
        set levels [list [dict get $state clk] [dict get $state rst] \
            {*}[bits [dict get $state x0] 8] {*}[bits [dict get $state x1] 8]]
        puts $channel "${time}p [join [lmap level $levels {string cat $level s}]]"
    }
    close $channel
}

proc cosim::log_errors {logfile} {
    if {![file readable $logfile]} {
        return -code error "ngspice left no log $logfile"
    }
    set channel [open $logfile r]
    set log [read $channel]
    close $channel
    # d_cosim prints its timing faults as warnings, and any of them makes the record suspect
    if {[regexp -nocase -line {^.*(error|failed|fatal|warning|cannot|in the past).*$} $log line]} {
        return -code error "ngspice reported a problem in [file dirname $logfile]: [string trim $line]"
    }
}

# Runs DECK on SAMPLES in DIR with its own copy of LIBRARY and returns the path of the VCD.
proc cosim::run {dir deck library samples} {
    variable stimulus_file
    variable library_file
    variable vcd_file
    foreach {what path} [list deck $deck library $library] {
        if {![file readable $path]} {
            return -code error "the cosim $what $path cannot be read"
        }
    }
    check_samples $samples

    file mkdir $dir
    foreach name [list $vcd_file run.log $stimulus_file] {
        file delete [file join $dir $name]
    }
    # The library is copied in because d_cosim resolves its path against the working folder, and
    # a copy keeps the run apart from a rebuild.
    file copy -force $library [file join $dir $library_file]
    file copy -force $deck [file join $dir [file tail $deck]]
    write_stimulus [file join $dir $stimulus_file] $samples

    set stop [stop_time [llength $samples]]p
    set here [pwd]
    cd $dir
    set code [catch {exec ngspice -b -D stop_time=$stop [file tail $deck] >& run.log < /dev/null} message]
    cd $here
    if {$code} {
        return -code error "ngspice failed in $dir: $message (see run.log)"
    }
    log_errors [file join $dir run.log]
    set path [file join $dir $vcd_file]
    if {![file exists $path] || [file size $path] == 0} {
        return -code error "ngspice wrote no VCD $path"
    }
    return $path
}

# Reads an ngspice VCD of single-bit wires. Returns {end T changes {NODE {TIME VALUE ...} ...}},
# with times in fs.
proc cosim::read_vcd {path} {
    if {![file readable $path]} {
        return -code error "VCD $path cannot be read"
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel

    set units {fs 1 ps 1000 ns 1000000 us 1000000000 ms 1000000000000 s 1000000000000000}
    set scale ""
    set names [dict create]
    set changes [dict create]
    set header 1
    set time 0
    set number 0
    foreach line $lines {
        incr number
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        if {$header} {
            if {[regexp {^\$(date|version|comment)\s.*\$end$} $line]
                || [regexp {^\$(scope\s+\S+\s+\S+|upscope)\s+\$end$} $line]} {
                continue
            }
            if {[regexp {^\$timescale\s+(1|10|100)\s*(fs|ps|ns|us|ms|s)\s+\$end$} $line -> size unit]} {
                set scale [expr {$size * [dict get $units $unit]}]
            } elseif {[regexp {^\$var\s+wire\s+1\s+(\S+)\s+(\S+)\s+\$end$} $line -> id name]} {
                dict set names $id $name
                dict set changes $name {}
            } elseif {$line eq {$enddefinitions $end}} {
                set header 0
            } else {
                return -code error "VCD $path line $number cannot be read: '$line'"
            }
            continue
        }
        if {[regexp {^#(\d+)$} $line -> stamp]} {
            set stamp [expr {$stamp * $scale}]
            if {$stamp < $time} {
                return -code error "VCD $path line $number goes back in time"
            }
            set time $stamp
        } elseif {[regexp {^([01xzXZ])(\S+)$} $line -> value id]} {
            if {![dict exists $names $id]} {
                return -code error "VCD $path line $number changes an undeclared wire '$id'"
            }
            dict lappend changes [dict get $names $id] $time [string tolower $value]
        } elseif {$line ni {{$dumpvars} {$end}}} {
            return -code error "VCD $path line $number cannot be read: '$line'"
        }
    }
    if {$header} {
        return -code error "VCD $path ends inside its header"
    }
    if {$scale eq ""} {
        return -code error "VCD $path has no timescale"
    }
    return [dict create end $time changes $changes]
}

# Samples a VCD read by read_vcd at the bench's instants. Returns a dict:
#   count N  codes {y per sample}  therm {{D1 ... D15} per sample}
proc cosim::sample {vcd count} {
    variable recorded
    if {![string is integer -strict $count] || $count <= 0 || $count % 2} {
        return -code error "sample count must be a positive even number, not '$count'"
    }
    set changes [dict get $vcd changes]
    foreach node $recorded {
        if {![dict exists $changes $node] || ![llength [dict get $changes $node]]} {
            return -code error "the VCD has no record of node $node"
        }
    }
    set instants {}
    for {set k 0} {$k < $count} {incr k} {
        lappend instants [expr {[sample_time $k] * 1000}]
    }
    if {[dict get $vcd end] <= [lindex $instants end]} {
        return -code error "the VCD ends at [expr {[dict get $vcd end] / 1000}] ps, before sample\
            [expr {$count - 1}] at [expr {[lindex $instants end] / 1000}] ps"
    }

    # level of every node at each instant
    set levels [dict create]
    foreach node $recorded {
        set list [dict get $changes $node]
        set index 0
        set level ""
        set column {}
        set k 0
        foreach instant $instants {
            while {$index < [llength $list] && [lindex $list $index] <= $instant} {
                set level [lindex $list $index+1]
                incr index 2
            }
            if {$level ni {0 1}} {
                return -code error "node $node is '$level' at sample $k, not 0 or 1"
            }
            lappend column $level
            incr k
        }
        dict set levels $node $column
    }

    set codes {}
    set therm {}
    for {set k 0} {$k < $count} {incr k} {
        set at [dict map {node column} $levels {lindex $column $k}]
        if {[dict get $at clk] != ($k % 2 == 0) || [dict get $at rst]} {
            return -code error "sample $k sees clk [dict get $at clk] and rst [dict get $at rst],\
                so the record does not follow the bench timing"
        }
        set word 0
        foreach bit {5 4 3 2 1 0} {
            set word [expr {($word << 1) | [dict get $at y[expr {$k % 2}]_$bit]}]
        }
        lappend codes [expr {$word >= 32 ? $word - 64 : $word}]
        lappend therm [lmap index {1 2 3 4 5 6 7 8 9 10 11 12 13 14 15} {dict get $at d$index}]
    }
    dict create count $count codes $codes therm $therm
}

# the model's codes and thermometer words for SAMPLES, in the form sample returns
proc cosim::expected {samples} {
    check_samples $samples
    set codes [modulator::mash $samples]
    dict create count [llength $codes] codes $codes therm [lmap y $codes {modulator::thermometer $y}]
}

# Compares a record with the expected stream. Returns {compared N mismatches {...}}, one line for
# every code or thermometer bit that differs.
proc cosim::compare {expected record} {
    foreach what {expected record} {
        set stream [set $what]
        foreach key {codes therm} {
            if {![dict exists $stream $key]} {
                return -code error "the $what stream has no $key"
            }
        }
    }
    set count [llength [dict get $expected therm]]
    if {!$count} {
        return -code error "the expected stream is empty"
    }
    foreach what {expected record} {
        foreach key {codes therm} {
            if {[llength [dict get [set $what] $key]] != $count} {
                return -code error "the $what stream holds [llength [dict get [set $what] $key]] $key\
                    for $count samples"
            }
        }
    }

    set mismatches {}
    for {set k 0} {$k < $count} {incr k} {
        set where "sample $k (pair [expr {$k / 2}], channel [expr {$k % 2}])"
        set want [lindex [dict get $expected codes] $k]
        set got [lindex [dict get $record codes] $k]
        if {$want != $got} {
            lappend mismatches "$where: code $got, expected $want"
        }
        set wantbits [lindex [dict get $expected therm] $k]
        set gotbits [lindex [dict get $record therm] $k]
        if {[llength $wantbits] != 15 || [llength $gotbits] != 15} {
            return -code error "$where: a thermometer word must hold 15 bits"
        }
        for {set bit 0} {$bit < 15} {incr bit} {
            if {[lindex $wantbits $bit] != [lindex $gotbits $bit]} {
                lappend mismatches "$where: D[expr {$bit + 1}] [lindex $gotbits $bit], expected\
                    [lindex $wantbits $bit]"
            }
        }
    }
    dict create compared $count mismatches $mismatches
}

# the whole check: SAMPLES through the deck in DIR against the model
proc cosim::check {dir deck library samples} {
    set vcd [run $dir $deck $library $samples]
    compare [expected $samples] [sample [read_vcd $vcd] [llength $samples]]
}
