# Thin-oxide check of the DAC's switches: the oxide bench at every corner, and the worst pair of each

package require json
source [file join [file dirname [file normalize [info script]]] handcalc.tcl]
source [file join [file dirname [file normalize [info script]]] .. rst.tcl]

namespace eval oxide {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable row switch_oxide
    variable figure oxide.vmax_v
    # the bench's analyses, in the order it runs them
    variable analyses {
        dc       "DC, codes 0 ... 15"
        up       "step 0 -> 15"
        down     "step 15 -> 0"
        one_up   "cell 1, 0 -> 1"
        one_down "cell 1, 1 -> 0"
    }
    variable pairs {vgs vgd vgb vds vdb vsb}
}

# M2 and M3 of every unit and dummy, and the replica M2 of the reference slot
proc oxide::switches {} {
    set result {}
    set cells {}
    for {set k 1} {$k <= 15} {incr k} {
        lappend cells xu$k
    }
    foreach cell [list {*}$cells xdummya xdummyb] {
        lappend result ${cell}_m2 ${cell}_m3
    }
    lappend result xref_m2
    return $result
}

# every figure the bench must print
proc oxide::names {} {
    variable analyses
    variable pairs
    set result {vmax_v}
    foreach analysis [dict keys $analyses] {
        lappend result vmax_$analysis
    }
    foreach switch [switches] {
        foreach pair $pairs {
            lappend result ${switch}_$pair
        }
    }
    return $result
}

# xu1_m2 -> XU1.M2
proc oxide::switch_name {switch} {
    string toupper [string map {_ .} $switch]
}

# The row's maximum, read from the limits file. The row must judge the bench's vmax_v.
proc oxide::limit {limitsfile} {
    variable row
    variable figure
    set rows [lmap spec [spice::tables $limitsfile spec] {
        expr {[dict exists $spec name] && [dict get $spec name] eq $row ? $spec : [continue]}
    }]
    if {[llength $rows] != 1} {
        return -code error "limits file $limitsfile has [llength $rows] rows named $row, not one"
    }
    set spec [lindex $rows 0]
    if {![dict exists $spec figure] || [dict get $spec figure] ne $figure} {
        return -code error "limits file $limitsfile: row $row does not judge $figure"
    }
    if {![dict exists $spec max]} {
        return -code error "limits file $limitsfile: row $row has no max"
    }
    set max [dict get $spec max]
    if {![string is double -strict $max] || [regexp -nocase {nan|inf} $max]} {
        return -code error "limits file $limitsfile: row $row has max '$max', not a number"
    }
    return $max
}

# the named corners of the limits file, or all of them
proc oxide::corners {limitsfile names} {
    if {![llength $names]} {
        return [spice::corners $limitsfile]
    }
    set result {}
    foreach name $names {
        if {$name ni [lmap corner $result {dict get $corner name}]} {
            lappend result [spice::corner $limitsfile $name]
        }
    }
    return $result
}

# include lines of the schematic in SPICEDIR, or of NETLIST (flat or hierarchical) if one is given
proc oxide::cells {spicedir netlist} {
    if {$netlist eq ""} {
        return [handcalc::cells $spicedir][handcalc::includes $spicedir]
    }
    if {![file readable $netlist]} {
        return -code error "netlist $netlist cannot be read"
    }
    set channel [open $netlist r]
    set text [read $channel]
    close $channel
    if {![regexp -nocase -line {^\s*\.subckt\s+dac(\s|$)} $text]} {
        return -code error "netlist $netlist holds no subckt dac"
    }
    return ".include [file normalize $netlist]\n[handcalc::includes $spicedir]"
}

# The figures of the bench's output. Every line of the form "name = ..." must carry exactly one
# number, and no name may come twice.
proc oxide::figures {lines} {
    set figures {}
    foreach line $lines {
        if {![regexp {^\s*([A-Za-z_][\w.]*)\s*=(.*)$} $line -> name value]} {
            continue
        }
        set value [string trim $value]
        set name [string tolower $name]
        if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
            return -code error "garbled figure line '[string trim $line]'"
        }
        if {[dict exists $figures $name]} {
            return -code error "figure $name is printed twice"
        }
        dict set figures $name $value
    }
    return $figures
}

# The worst switch, pair and analysis of one corner's figures, with its value. Every figure of the
# bench must be there, and vmax_v must be the largest of them.
proc oxide::worst {figures} {
    variable analyses
    variable pairs
    foreach name [names] {
        if {![dict exists $figures $name]} {
            return -code error "the bench printed no $name"
        }
    }
    set worst {}
    foreach switch [switches] {
        foreach pair $pairs {
            set value [dict get $figures ${switch}_$pair]
            if {![llength $worst] || $value > [dict get $worst value]} {
                set worst [dict create switch $switch pair $pair value $value]
            }
        }
    }
    set peak -1
    foreach analysis [dict keys $analyses] {
        set value [dict get $figures vmax_$analysis]
        if {$value > $peak} {
            set peak $value
            dict set worst analysis $analysis
        }
    }
    set vmax [dict get $figures vmax_v]
    if {$vmax != [dict get $worst value] || $vmax != $peak} {
        return -code error "vmax_v = $vmax, but the largest pair is [dict get $worst value] and the largest analysis $peak"
    }
    return $worst
}

# one line for each row above LIMIT
proc oxide::judge {rows limit} {
    variable analyses
    variable row
    set failures {}
    foreach entry $rows {
        if {[dict get $entry value] > $limit} {
            lappend failures [format "%s: %s %s peaks at %.4f V (%s), above the %s limit of %s V" \
                [dict get $entry corner] [switch_name [dict get $entry switch]] \
                [string toupper [dict get $entry pair]] [dict get $entry value] \
                [dict get $analyses [dict get $entry analysis]] $row $limit]
        }
    }
    return $failures
}

proc oxide::report {rows limit} {
    variable analyses
    variable row
    set table {}
    foreach entry $rows {
        lappend table [dict create \
            corner [dict get $entry corner] \
            switch [switch_name [dict get $entry switch]] \
            pair [string toupper [dict get $entry pair]] \
            analysis [dict get $analyses [dict get $entry analysis]] \
            value [dict get $entry value] \
            margin [expr {$limit - [dict get $entry value]}]]
    }
    set columns {
        corner   Corner       %s
        switch   Switch       %s
        pair     Pair         %s
        analysis Analysis     %s
        value    "Peak (V)"   %.4f
        margin   "Margin (V)" %.4f
    }
    return "$row: every switch pair at most $limit V\n[rst::table $columns $table]"
}

proc oxide::run_corner {name deck commands dir progress} {
    if {[llength $progress]} {
        {*}$progress "oxide: $name running"
    }
    set handle [ngspice::open_session $name $dir $deck]
    try {
        set lines [ngspice::ask $handle $commands]
    } finally {
        ngspice::close_session $handle
    }
    if {[catch {worst [figures $lines]} worst]} {
        return -code error "corner $name: $worst (log [file join [file normalize $dir] ngspice.log])"
    }
    if {[llength $progress]} {
        {*}$progress [format "oxide: %s done, %.4f V" $name [dict get $worst value]]
    }
    return $worst
}

# Runs BENCH at every named corner (all if none), corners side by side with one thread each, each in
# its own folder under WORKDIR. Returns one row per corner: its worst switch, pair, analysis and value.
proc oxide::check {limitsfile names cells workdir jobs {benchfile ""} {progress {}}} {
    variable root
    if {$benchfile eq ""} {
        set benchfile [file join $root benches oxide.sp]
    }
    set corners [corners $limitsfile $names]
    lassign [spice::split_bench $benchfile] circuit commands

    set tasks {}
    foreach corner $corners {
        set name [dict get $corner name]
        set deck [spice::bench_deck $circuit [spice::header $corner] $cells]
        dict set tasks $name [list oxide::run_corner $name $deck $commands [file join $workdir $name] $progress]
    }
    set results [ngspice::parallel_batch $tasks $jobs]

    set rows {}
    foreach corner $corners {
        set name [dict get $corner name]
        lappend rows [dict merge [dict create corner $name] [dict get $results $name]]
    }
    return $rows
}
