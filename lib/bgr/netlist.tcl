# Schematic netlist of the bandgap, from its record and its devices file

source [file join [file dirname [file dirname [file normalize [info script]]]] netlist.tcl]
source [file join [file dirname [file normalize [info script]]] resistor.tcl]

namespace eval bgr::netlist {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable ports {IREF TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 AVDD VSS}

    # every device of the devices file and its kind
    variable roles {
        mirror          pfet_g5v0d10v5
        mirror_diode    pfet_g5v0d10v5
        cascode         pfet_g5v0d10v5
        cascode_diode   pfet_g5v0d10v5
        cascode_sink    nfet_g5v0d10v5
        tail            pfet_g5v0d10v5
        pair            pfet_g5v0d10v5
        load            nfet_g5v0d10v5
        driver          nfet_g5v0d10v5
        compensation    nfet_g5v0d10v5
        detector_wide   pfet_g5v0d10v5
        detector_narrow pfet_g5v0d10v5
        detector_load   nfet_g5v0d10v5
        detector_tail   pfet_g5v0d10v5
        inverter        nfet_g5v0d10v5
        pullup          pfet_g5v0d10v5
        buffer_n        nfet_g5v0d10v5
        buffer_p        pfet_g5v0d10v5
        kick            pfet_g5v0d10v5
        kick_limit      pfet_g5v0d10v5
        trim_switch     nfet_g5v0d10v5
        trim_inverter_n nfet_g5v0d10v5
        trim_inverter_p pfet_g5v0d10v5
    }
    # the kit's minimum w and l of each kind (um) and its grid
    variable minimum {nfet_g5v0d10v5 {0.42 0.5} pfet_g5v0d10v5 {0.42 0.5}}
    variable grid 0.005
    variable diode_kind pnp_05v5_W3p40L3p40
    variable resistor_kind res_xhigh_po

    # The record's resistors are drawn at 25 C on the typical sheet, and R2's fixed part is solved
    # there, heads included.
    variable typical {name tt process tt vdd 3.3 temp 25}
}

proc bgr::netlist::fail {what file message} {
    return -code error -errorcode {BGR NETLIST} "bandgap $what $file: $message"
}

# the lines of FILE that hold something, each as {NUMBER WORDS}
proc bgr::netlist::lines {what file} {
    if {![file isfile $file] || ![file readable $file]} {
        fail $what $file "cannot be read"
    }
    set channel [open $file r]
    set text [read $channel]
    close $channel
    set result {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[regexp {^\s*(#|$)} $line]} {
            continue
        }
        if {[catch {lrange $line 0 end} words]} {
            fail $what $file "line $number, '[string trim $line]', cannot be read"
        }
        lappend result [list $number $words]
    }
    return $result
}

proc bgr::netlist::number {value} {
    expr {[string is double -strict $value] && ![regexp -nocase {nan|inf} $value]}
}

# KEY VALUE pairs of a line as a dict, with every one of KEYS given once as a positive number.
# With KEYS, no other key is taken.
proc bgr::netlist::fields {what file number words keys} {
    if {[llength $words] % 2} {
        fail $what $file "line $number, '$words', has a key without a value"
    }
    set result {}
    foreach {key value} $words {
        if {[dict exists $result $key]} {
            fail $what $file "line $number gives '$key' twice"
        }
        if {[llength $keys] && $key ni $keys} {
            fail $what $file "line $number has an unknown key '$key'"
        }
        dict set result $key $value
    }
    foreach key $keys {
        if {![dict exists $result $key]} {
            fail $what $file "line $number has no '$key'"
        }
        set value [dict get $result $key]
        if {![number $value] || $value <= 0} {
            fail $what $file "line $number has $key = '$value', not a positive number"
        }
    }
    return $result
}

proc bgr::netlist::count {what file number name value {least 1}} {
    if {![string is integer -strict $value] || $value < $least} {
        fail $what $file "line $number has $name = '$value', not a whole number of at least $least"
    }
    return $value
}

# design/bgr/sizing.tcl: a dict of kit, block, core, unit and trim
proc bgr::netlist::read_record {file} {
    variable resistor_kind
    set result {}
    foreach entry [lines record $file] {
        lassign $entry number words
        set words [lassign $words keyword]
        switch -- $keyword {
            record {
                set fields [fields record $file $number [lrange $words 1 end] {}]
                if {[lindex $words 0] ne "1"} {
                    fail record $file "line $number: record version '[lindex $words 0]' is not 1"
                }
                foreach {key wanted} {kit sky130A block bgr} {
                    if {![dict exists $fields $key] || [dict get $fields $key] ne $wanted} {
                        fail record $file "line $number: the record is not of $key $wanted"
                    }
                }
                set value $fields
            }
            core {
                set value [fields record $file $number $words {target_ua weight diode_ua r1_kohm r2_kohm}]
            }
            unit {
                set words [lassign $words kind]
                if {$kind ne $resistor_kind} {
                    fail record $file "line $number: the unit is '$kind', not $resistor_kind"
                }
                set value [fields record $file $number $words {w l kohm r1_units r2_units}]
                count record $file $number r1_units [dict get $value r1_units]
                resistor_unit record $file $number "the unit" [dict get $value w] [dict get $value l]
            }
            trim {
                set value [fields record $file $number $words {bits step_pct range_pct}]
                count record $file $number bits [dict get $value bits]
            }
            budget {
                # the sizer's budget, read by the notes and not by the netlist
                fields record $file $number [lrange $words 1 end] {}
                continue
            }
            default {
                fail record $file "line $number: unknown line '$keyword'"
            }
        }
        if {[dict exists $result $keyword]} {
            fail record $file "line $number: a second '$keyword' line"
        }
        dict set result $keyword $value
    }
    foreach keyword {record core unit trim} {
        if {![dict exists $result $keyword]} {
            fail record $file "has no '$keyword' line"
        }
    }

    # R1 must be the units it is drawn as
    set r1 [expr {[dict get $result unit r1_units] * [dict get $result unit kohm]}]
    if {abs($r1 / [dict get $result core r1_kohm] - 1) > 1e-3} {
        fail record $file "R1 of [dict get $result core r1_kohm] kohm is not [dict get $result unit r1_units] units of [dict get $result unit kohm] kohm"
    }
    return $result
}

# one device line's sizes held to the kit's minimum and grid
proc bgr::netlist::sized {file number name kind fields} {
    variable minimum
    variable grid
    set nf [count devices $file $number nf [dict get $fields nf]]
    lassign [dict get $minimum $kind] wmin lmin
    foreach {key value least} [list w [expr {double([dict get $fields w]) / $nf}] $wmin l [dict get $fields l] $lmin] {
        set steps [expr {$value / $grid}]
        if {abs($steps - round($steps)) > 1e-6} {
            fail devices $file "line $number: $name has $key = $value um per finger, off the kit's $grid um grid"
        }
        if {$value < $least - 1e-9} {
            fail devices $file "line $number: $name has $key = $value um per finger, under the kit's $least um"
        }
    }
    dict create kind $kind w [dict get $fields w] l [dict get $fields l] nf $nf
}

proc bgr::netlist::resistor_unit {source file number what w l} {
    variable ::bgr::resistor::min_width
    variable ::bgr::resistor::min_length
    if {$w < $min_width || $l < $min_length} {
        fail $source $file "line $number: $what of $w x $l um is under the $min_width x $min_length um that a unit must have"
    }
}

# design/bgr/devices.tcl: a dict of devices, diodes, trim_unit, segments and centre
proc bgr::netlist::read_devices {file} {
    variable roles
    variable diode_kind
    variable resistor_kind
    set result [dict create devices {} segments {}]
    foreach entry [lines devices $file] {
        lassign $entry number words
        set words [lassign $words keyword]
        switch -- $keyword {
            device {
                set words [lassign $words name kind]
                if {![dict exists $roles $name]} {
                    fail devices $file "line $number: unknown device '$name'"
                }
                if {[dict exists $result devices $name]} {
                    fail devices $file "line $number: device '$name' is given twice"
                }
                if {$kind ne [dict get $roles $name]} {
                    fail devices $file "line $number: $name is '$kind', where the cell needs [dict get $roles $name]"
                }
                set fields [fields devices $file $number $words {w l nf}]
                dict set result devices $name [sized $file $number $name $kind $fields]
            }
            diodes {
                set words [lassign $words kind]
                if {$kind ne $diode_kind} {
                    fail devices $file "line $number: the diodes are '$kind', not $diode_kind"
                }
                set fields [fields devices $file $number $words ratio]
                dict set result diodes [count devices $file $number ratio [dict get $fields ratio] 2]
            }
            trim_unit {
                set words [lassign $words kind]
                if {$kind ne $resistor_kind} {
                    fail devices $file "line $number: the trim unit is '$kind', not $resistor_kind"
                }
                set fields [fields devices $file $number $words {w l}]
                resistor_unit devices $file $number "the trim unit" [dict get $fields w] [dict get $fields l]
                dict set result trim_unit $fields
            }
            segment {
                if {[llength $words] != 3 || [lindex $words 1] ni {parallel series}} {
                    fail devices $file "line $number, '$keyword $words', is not 'segment BIT parallel|series UNITS'"
                }
                lassign $words bit how units
                count devices $file $number bit $bit 0
                count devices $file $number units $units
                if {[dict exists $result segments $bit]} {
                    fail devices $file "line $number: segment $bit is given twice"
                }
                dict set result segments $bit [list $how $units]
            }
            nodeset {
                if {[dict exists $result nodeset]} {
                    fail devices $file "line $number: a second 'nodeset' line"
                }
                set fields [fields devices $file $number $words {}]
                dict for {node value} $fields {
                    if {![number $value] || $value < 0} {
                        fail devices $file "line $number has $node = '$value', not a voltage"
                    }
                }
                dict set result nodeset $fields
            }
            trim_centre {
                if {[llength $words] != 1} {
                    fail devices $file "line $number: trim_centre takes one code"
                }
                dict set result centre [count devices $file $number trim_centre [lindex $words 0] 0]
            }
            default {
                fail devices $file "line $number: unknown line '$keyword'"
            }
        }
    }
    foreach name [dict keys $roles] {
        if {![dict exists $result devices $name]} {
            fail devices $file "device '$name' is missing"
        }
    }
    foreach {key keyword} {diodes diodes trim_unit trim_unit centre trim_centre nodeset nodeset} {
        if {![dict exists $result $key]} {
            fail devices $file "has no '$keyword' line"
        }
    }
    return $result
}

# resistance of one res_xhigh_po unit at the typical corner and 25 C, body and both heads (ohm)
proc bgr::netlist::unit_ohm {model w l} {
    expr {[bgr::body $model $w $l] + 2 * [bgr::resistor::model_value $model rhead0 $w $l]}
}

# The trim's segments and R2's fixed part: a dict of the trim unit's and LSB's value, each bit's
# value, and the whole units and the rest of R2 above the trim (ohm and um).
proc bgr::netlist::plan {record devices recordfile devicesfile} {
    variable typical
    variable ::bgr::resistor::min_length
    variable grid
    set bits [dict get $record trim bits]
    set segments [dict get $devices segments]
    for {set bit 0} {$bit < $bits} {incr bit} {
        if {![dict exists $segments $bit]} {
            fail devices $devicesfile "has no segment $bit of the record's $bits-bit trim"
        }
    }
    if {[dict size $segments] != $bits} {
        fail devices $devicesfile "has [dict size $segments] segments for the record's $bits-bit trim"
    }
    set centre [dict get $devices centre]
    if {$centre >= (1 << $bits)} {
        fail devices $devicesfile "trim_centre $centre is not a code of the $bits-bit trim"
    }

    set model [bgr::resistor_model $typical]
    set trim_unit [dict get $devices trim_unit]
    set unit_value [unit_ohm $model [dict get $trim_unit w] [dict get $trim_unit l]]
    set values {}
    for {set bit 0} {$bit < $bits} {incr bit} {
        lassign [dict get $segments $bit] how units
        lappend values [expr {$how eq "parallel" ? $unit_value / $units : $unit_value * $units}]
    }
    set lsb [lindex $values 0]
    for {set bit 1} {$bit < $bits} {incr bit} {
        if {abs([lindex $values $bit] / $lsb - (1 << $bit)) > 1e-9} {
            fail devices $devicesfile "segment $bit is [format %.4g [expr {[lindex $values $bit] / $lsb}]] times segment 0, not [expr {1 << $bit}]"
        }
    }

    # R2 at the centre code is the record's, from whole units and one shorter unit of the same width
    set unit [dict get $record unit]
    set width [dict get $unit w]
    set whole [unit_ohm $model $width [dict get $unit l]]
    set fixed [expr {[dict get $record core r2_kohm] * 1e3 - $centre * $lsb}]
    set shortest [unit_ohm $model $width $min_length]
    set units [expr {int(floor($fixed / $whole))}]
    if {$units > 0 && $fixed - $units * $whole < $shortest} {
        incr units -1
    }
    set rest [expr {$fixed - $units * $whole}]
    if {$rest < $shortest} {
        fail devices $devicesfile "R2's fixed part of [format %.1f $fixed] ohm at centre code $centre leaves no unit of $min_length um or more"
    }
    set low $min_length
    set high [expr {2 * [dict get $unit l] + $min_length}]
    for {set step 0} {$step < 60} {incr step} {
        set middle [expr {($low + $high) / 2}]
        if {[unit_ohm $model $width $middle] < $rest} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set length [expr {round($low / $grid) * $grid}]
    set drawn [expr {$units * $whole + [unit_ohm $model $width $length]}]
    dict create unit_ohm $unit_value lsb $lsb values $values whole_units $units whole $whole rest_w $width rest_l $length \
        fixed $drawn low $drawn high [expr {$drawn + ((1 << $bits) - 1) * $lsb}] centre $centre
}

# one kit device of the devices file
proc bgr::netlist::mos {devices instance role nodes} {
    set device [dict get $devices devices $role]
    format "X%s %s sky130_fd_pr__%s w=%s l=%s" $instance $nodes [dict get $device kind] [dict get $device w] [dict get $device l]
}

proc bgr::netlist::resistor {instance top bottom w l} {
    variable resistor_kind
    format "X%s %s %s VSS sky130_fd_pr__%s w=%s l=%s" $instance $top $bottom $resistor_kind $w $l
}

# R2 on one side: from TOP through the whole units and the shorter one into the trim's chain,
# whose bit B lies between nodes PREFIXb and PREFIX(b+1), the last of them VSS
proc bgr::netlist::r2_side {record devices plan side top} {
    set lines {}
    set unit [dict get $record unit]
    set prefix t[string tolower $side]
    set node $top
    for {set index 1} {$index <= [dict get $plan whole_units]} {incr index} {
        set next r2[string tolower $side]_$index
        lappend lines [resistor R2${side}_$index $node $next [dict get $unit w] [dict get $unit l]]
        set node $next
    }
    lappend lines [resistor R2${side}_rest $node ${prefix}0 [dict get $plan rest_w] [dict get $plan rest_l]]

    set bits [dict get $record trim bits]
    set trim_unit [dict get $devices trim_unit]
    for {set bit 0} {$bit < $bits} {incr bit} {
        set upper $prefix$bit
        set lower [expr {$bit == $bits - 1 ? "VSS" : "$prefix[expr {$bit + 1}]"}]
        set middle m[string tolower $side]$bit
        lassign [dict get $devices segments $bit] how units
        for {set index 1} {$index <= $units} {incr index} {
            set name T${side}${bit}_$index
            if {$how eq "parallel"} {
                lappend lines [resistor $name $upper $middle [dict get $trim_unit w] [dict get $trim_unit l]]
            } else {
                set from [expr {$index == 1 ? $upper : "${middle}_[expr {$index - 1}]"}]
                set to [expr {$index == $units ? $middle : "${middle}_$index"}]
                lappend lines [resistor $name $from $to [dict get $trim_unit w] [dict get $trim_unit l]]
            }
        }
        # the segment's own switch closes with the bit, the bypass with its complement
        lappend lines [mos $devices S$side$bit trim_switch "$middle TRIM$bit $lower VSS"]
        lappend lines [mos $devices B$side$bit trim_switch "$upper trimb$bit $lower VSS"]
    }
    return $lines
}

# the text of bgr.spice
proc bgr::netlist::cell_text {record devices plan recordfile devicesfile} {
    variable ports
    variable diode_kind
    set unit [dict get $record unit]
    set bits [dict get $record trim bits]
    if {$bits != [llength $ports] - 3} {
        fail record $recordfile "has a $bits-bit trim, where the cell has the pins TRIM0 ... TRIM5"
    }

    set body {}
    lappend body "* mirror, its diode and the cascodes"
    lappend body [mos $devices MD mirror_diode "vg vg AVDD AVDD"]
    foreach {name drain} {A pa B pb O po} {
        lappend body [mos $devices M$name mirror "$drain vg AVDD AVDD"]
    }
    foreach {name drain source} {A ea pa B eb pb O IREF po} {
        lappend body [mos $devices C$name cascode "$drain vcp $source AVDD"]
    }
    lappend body [mos $devices CD cascode_diode "vcp vcp AVDD AVDD"]
    lappend body [mos $devices CS cascode_sink "vcp d VSS VSS"]

    lappend body "* amplifier, its driver of the mirror and the compensation"
    lappend body [mos $devices AT tail "tail vg AVDD AVDD"]
    lappend body [mos $devices AA pair "d ea tail tail"]
    lappend body [mos $devices AB pair "x eb tail tail"]
    lappend body [mos $devices LA load "d d VSS VSS"]
    lappend body [mos $devices LB load "x d VSS VSS"]
    lappend body [mos $devices DR driver "vg x VSS VSS"]
    lappend body [mos $devices CC compensation "VSS x VSS VSS"]

    lappend body "* diodes and R1"
    lappend body "XQ1 VSS VSS ea sky130_fd_pr__$diode_kind"
    for {set index 1} {$index <= [dict get $devices diodes]} {incr index} {
        lappend body "XQ2_$index VSS VSS e2 sky130_fd_pr__$diode_kind"
    }
    set node eb
    set count [dict get $unit r1_units]
    for {set index 1} {$index <= $count} {incr index} {
        set next [expr {$index == $count ? "e2" : "r1_$index"}]
        lappend body [resistor R1_$index $node $next [dict get $unit w] [dict get $unit l]]
        set node $next
    }

    lappend body "* R2 and its trim on both sides"
    for {set bit 0} {$bit < $bits} {incr bit} {
        lappend body [mos $devices IN$bit trim_inverter_n "trimb$bit TRIM$bit VSS VSS"]
        lappend body [mos $devices IP$bit trim_inverter_p "trimb$bit TRIM$bit AVDD AVDD"]
    }
    lappend body {*}[r2_side $record $devices $plan A ea]
    lappend body {*}[r2_side $record $devices $plan B eb]

    lappend body "* start-up: R1's voltage against a fraction of dVBE, and the kick into the amplifier's output"
    lappend body [mos $devices ST detector_tail "stail VSS AVDD AVDD"]
    lappend body [mos $devices SW detector_wide "sd eb stail stail"]
    lappend body [mos $devices SN detector_narrow "alive e2 stail stail"]
    lappend body [mos $devices SLW detector_load "sd sd VSS VSS"]
    lappend body [mos $devices SLN detector_load "alive sd VSS VSS"]
    lappend body [mos $devices SI inverter "dead alive VSS VSS"]
    lappend body [mos $devices SP pullup "dead VSS AVDD AVDD"]
    lappend body [mos $devices SBN buffer_n "start dead VSS VSS"]
    lappend body [mos $devices SBP buffer_p "start dead AVDD AVDD"]
    lappend body [mos $devices SL kick_limit "kl VSS AVDD AVDD"]
    lappend body [mos $devices SK kick "x start kl AVDD"]

    set text "* Generated by nascent-sizer bgr netlist from [spice::relative $recordfile] and [spice::relative $devicesfile]; do not edit\n"
    append text [format "* R1 %d units of %s x %s um; R2 %.1f ohm at code 0 and %.1f ohm at code %d in steps of %.2f ohm, %.4f kohm at code %d, without its switches\n" \
        $count [dict get $unit w] [dict get $unit l] [dict get $plan low] [dict get $plan high] [expr {(1 << $bits) - 1}] \
        [dict get $plan lsb] [expr {([dict get $plan low] + [dict get $plan centre] * [dict get $plan lsb]) / 1e3}] [dict get $plan centre]]
    append text ".subckt bgr [join $ports]\n"
    append text [join $body \n] \n
    append text ".ends bgr\n"
    return $text
}

# Voltages down R2 on one side at the centre code, from the voltage at its top: a dict of node and
# voltage. A segment that is switched out carries no current, so its nodes sit at its top.
proc bgr::netlist::r2_voltages {record devices plan side top} {
    set bits [dict get $record trim bits]
    set centre [dict get $plan centre]
    set total [expr {[dict get $plan low] + $centre * [dict get $plan lsb]}]
    set current [expr {$top / $total}]
    set prefix t[string tolower $side]
    set voltage $top
    set result {}
    for {set index 1} {$index <= [dict get $plan whole_units]} {incr index} {
        set voltage [expr {$voltage - $current * [dict get $plan whole]}]
        dict set result r2[string tolower $side]_$index $voltage
    }
    set trim [expr {$centre * [dict get $plan lsb]}]
    set voltage [expr {$current * $trim}]
    dict set result ${prefix}0 $voltage
    for {set bit 0} {$bit < $bits} {incr bit} {
        set middle m[string tolower $side]$bit
        lassign [dict get $devices segments $bit] how units
        set on [expr {($centre >> $bit) & 1}]
        set drop [expr {$on ? $current * [lindex [dict get $plan values] $bit] : 0.0}]
        if {$how eq "series"} {
            for {set index 1} {$index < $units} {incr index} {
                dict set result ${middle}_$index [expr {$voltage - $drop * $index / $units}]
            }
        }
        set voltage [expr {max($voltage - $drop, 0.0)}]
        dict set result $middle $voltage
        if {$bit < $bits - 1} {
            dict set result $prefix[expr {$bit + 1}] $voltage
        }
    }
    return $result
}

# The nodeset of the cell as the benches place it (Xdut): the devices file's voltages, every one
# a node of the cell, and R1 and R2 filled in from them at the centre code
proc bgr::netlist::nodeset_text {record devices plan cell devicesfile} {
    set nodes {}
    foreach line [split $cell \n] {
        if {[regexp {^X} $line]} {
            foreach word [lrange [regexp -all -inline {\S+} $line] 1 end] {
                if {[string first = $word] < 0} {
                    dict set nodes $word 1
                }
            }
        }
    }
    set given [dict get $devices nodeset]
    foreach node {ea eb e2} {
        if {![dict exists $given $node]} {
            fail devices $devicesfile "the nodeset gives no voltage of $node"
        }
    }
    set count [dict get $record unit r1_units]
    set all $given
    for {set index 1} {$index < $count} {incr index} {
        dict set all r1_$index [expr {[dict get $given eb] - ([dict get $given eb] - [dict get $given e2]) * $index / $count}]
    }
    set all [dict merge $all [r2_voltages $record $devices $plan A [dict get $given ea]] \
        [r2_voltages $record $devices $plan B [dict get $given eb]]]
    set voltages {}
    dict for {node value} $all {
        if {![dict exists $nodes $node]} {
            fail devices $devicesfile "the nodeset names '$node', which is no node of the cell"
        }
        dict set voltages xdut.$node [format %.4f $value]
    }
    string cat "* Generated by nascent-sizer bgr netlist from [spice::relative $devicesfile] for the cell placed as Xdut; do not edit\n" \
        [netlist::nodeset_line $voltages]
}

# the trim's plan and the texts of bgr.spice and bgr_nodeset.spice
proc bgr::netlist::texts {recordfile devicesfile} {
    set record [read_record $recordfile]
    set devices [read_devices $devicesfile]
    set plan [plan $record $devices $recordfile $devicesfile]
    set cell [cell_text $record $devices $plan $recordfile $devicesfile]
    dict create plan $plan texts [dict create bgr.spice $cell \
        bgr_nodeset.spice [nodeset_text $record $devices $plan $cell $devicesfile]]
}

# Writes bgr.spice and bgr_nodeset.spice into DIR; returns their paths.
proc bgr::netlist::write {recordfile devicesfile dir} {
    netlist::write_texts $dir [dict get [texts $recordfile $devicesfile] texts]
}

proc bgr::netlist::command {arguments} {
    variable root
    set given [options $arguments [dict create record [file join $root design bgr sizing.tcl] \
        devices [file join $root design bgr devices.tcl] out [file join $root build spice]]]
    if {$given eq "help"} {
        puts "usage: nascent-sizer bgr netlist \[--record F\] \[--devices F\] \[--out DIR\]
writes the bandgap's schematic, the subcircuit bgr with the pins IREF, TRIM0 ... TRIM5, AVDD and
VSS, into DIR/bgr.spice (default build/spice) and the nodeset of the cell placed as Xdut into
DIR/bgr_nodeset.spice, each through a temporary file. R1 and R2 are drawn in the record's units
(default design/bgr/sizing.tcl), and every other device, the diodes' ratio and the trim's
segments come from the devices file (default design/bgr/devices.tcl). R2 at the devices file's
centre code is the record's R2. Exits 1 on a line of either file that is missing or cannot be
read."
        exit 0
    }
    if {[catch {
        set result [texts [dict get $given record] [dict get $given devices]]
        set paths [netlist::write_texts [dict get $given out] [dict get $result texts]]
    } message]} {
        die $message
    }
    set plan [dict get $result plan]
    puts [format "R2 %.3f to %.3f kohm over the trim in steps of %.1f ohm, without the switches" \
        [expr {[dict get $plan low] / 1e3}] [expr {[dict get $plan high] / 1e3}] [dict get $plan lsb]]
    foreach path $paths {
        puts "wrote $path"
    }
}
