# The bandgap core's weights: the PTAT share, R1 and R2, and the budget of the iref row at every corner

source [file join [file dirname [file normalize [info script]]] characterise.tcl]
source [file join [file dirname [file normalize [info script]]] resistor.tcl]

namespace eval bgr::core {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]

    # key, number of values and the test of each value in design/bgr/margins.tcl
    variable keys {
        weight_grid   3 positive
        trim_bits     1 count
        trim_range_pct 1 positive
        r1_units      1 count
        unit_w        1 positive
        pair_w        1 positive
        pair_l        1 positive
        ends          * number
    }

    # the ends of the iref row that the weight is balanced over (C)
    variable reference_temp 27
}

proc bgr::core::fail {file message} {
    return -code error "bandgap margins $file: $message"
}

# design/bgr/margins.tcl as a dict, every key once with valid values
proc bgr::core::margins {file} {
    variable keys
    if {[catch {open $file r} channel]} {
        fail $file "cannot be read"
    }
    set text [read $channel]
    close $channel
    set specs {}
    foreach {key count test} $keys {
        dict set specs $key [list $count $test]
    }
    set result {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[regexp {^\s*(#|$)} $line]} {
            continue
        }
        if {[catch {lrange $line 0 end} words] || [llength $words] != 2} {
            fail $file "line $number, '$line', is not a key and one value"
        }
        lassign $words key value
        if {![dict exists $specs $key]} {
            fail $file "line $number: unknown key '$key'"
        }
        if {[dict exists $result $key]} {
            fail $file "line $number: '$key' is given twice"
        }
        lassign [dict get $specs $key] count test
        set values [expr {$count == 1 ? [list $value] : $value}]
        if {[catch {llength $values} size] || ($count ne "*" && $size != $count) || $size == 0} {
            fail $file "line $number: '$key' needs [expr {$count eq "*" ? "a list" : "$count value(s)"}], not '$value'"
        }
        foreach item $values {
            set good [switch -- $test {
                positive {expr {[string is double -strict $item] && $item > 0}}
                count {expr {[string is integer -strict $item] && $item > 0}}
                number {string is double -strict $item}
            }]
            if {!$good} {
                fail $file "line $number: '$key' has '$item', which is not a [dict get {positive "positive number" count "positive whole number" number number} $test]"
            }
        }
        dict set result $key $value
    }
    foreach key [dict keys $specs] {
        if {![dict exists $result $key]} {
            fail $file "'$key' is missing"
        }
    }
    lassign [dict get $result weight_grid] first last step
    if {$last <= $first || $last >= 1} {
        fail $file "weight_grid must rise from its first weight to a last one under 1, not '$first $last'"
    }
    return $result
}

# the rows of the bandgap's limits file that the sizer works to
proc bgr::core::rows {limits} {
    set trimmed [spice::spec $limits iref_trimmed]
    set iref [spice::spec $limits iref]
    set line [spice::spec $limits line]
    foreach {name row keys} [list iref_trimmed $trimmed {min max} iref $iref {min max} line $line max] {
        foreach key $keys {
            if {![dict exists $row $key]} {
                return -code error "limits file $limits: row $name has no $key"
            }
        }
    }
    set target [expr {([dict get $trimmed min] + [dict get $trimmed max]) / 2.0}]
    dict create target_ua $target low_ua [dict get $iref min] high_ua [dict get $iref max] \
        line_pct [dict get $line max]
}

# The core at one corner and temperature. Q1 carries the PTAT part, (dVBE + OFFSET_MV) / R1, at
# which VBE is read, and each branch adds VBE / R2. R1 and R2 are in kohm at the corner and
# temperature. Returns the diode current and the branch current (uA).
proc bgr::core::branch {process temp r1 r2 {offset_mv 0} {report ""}} {
    set diode 1.0
    for {set step 0} {$step < 50} {incr step} {
        set next [expr {([bgr::dvbe_mv $process $temp $diode $report] + $offset_mv) / $r1}]
        if {abs($next - $diode) < 1e-9} {
            break
        }
        set diode $next
    }
    if {$step >= 50} {
        return -code error "the PTAT current at $process, $temp C did not settle"
    }
    set total [expr {$diode + [bgr::vbe_mv $process $temp $diode $report] / $r2}]
    list $diode $total
}

# The resistor at each corner: its sheet relative to tt and k(T) at the row's temperatures, from
# the kit's own res_xhigh_po model. MODELS maps a corner's name to bgr::resistor_model's dict.
proc bgr::core::scale {models corner temp} {
    set model [dict get $models [dict get $corner name]]
    set sheet [expr {double([dict get $model sheet]) / [dict get $models @tt sheet]}]
    expr {$sheet * [bgr::ratio $model $temp]}
}

# IREF at CORNER and each of TEMPS for a core of R1 and R2 (kohm, drawn at 25 C on the typical
# sheet), trimmed at 27 C by scaling R2 to the target: a dict of the trim factor of R2 and the
# deviation from the target at every temperature (%). With TC_OF, the resistor's k(T) is that
# corner's, to split the process part of its TC from the bow.
proc bgr::core::trimmed {models corner temps r1 r2 target {offset_mv 0} {r1_error 0} {r2_error 0} {tc_of ""} {report ""}} {
    variable reference_temp
    set process [dict get $corner process]
    set r1_corner [expr {$r1 * (1 + $r1_error)}]
    set r2_corner [expr {$r2 * (1 + $r2_error)}]

    # the 27 C trim: the PTAT part is fixed by R1, R2 takes the rest
    set here [scale $models $corner $reference_temp]
    lassign [branch $process $reference_temp [expr {$r1_corner * $here}] 1e9 $offset_mv $report] diode
    set rest [expr {$target - $diode}]
    if {$rest <= 0} {
        return -code error "the PTAT part alone, [format %.3f $diode] uA, reaches the target of $target uA at [dict get $corner name]"
    }
    set needed [expr {[bgr::vbe_mv $process $reference_temp $diode $report] / $rest}]
    set trim [expr {$needed / ($r2_corner * $here)}]

    set result [dict create trim $trim]
    set tc [dict get $models [expr {$tc_of eq "" ? [dict get $corner name] : $tc_of}]]
    foreach temp $temps {
        set at [expr {$here * [bgr::ratio $tc $temp] / [bgr::ratio $tc $reference_temp]}]
        lassign [branch $process $temp [expr {$r1_corner * $at}] [expr {$r2_corner * $trim * $at}] $offset_mv $report] - total
        dict set result $temp [expr {100.0 * ($total / $target - 1)}]
    }
    return $result
}

# R1 and R2 (kohm, drawn at 25 C) that give WEIGHT of TARGET as PTAT current at tt and 27 C
proc bgr::core::resistors {models typical weight target {report ""}} {
    variable reference_temp
    set diode [expr {$weight * $target}]
    set here [scale $models $typical $reference_temp]
    set r1 [expr {[bgr::dvbe_mv tt $reference_temp $diode $report] / $diode / $here}]
    set r2 [expr {[bgr::vbe_mv tt $reference_temp $diode $report] / ($target - $diode) / $here}]
    list $r1 $r2
}

# The weight of GRID whose worst end over every corner lies closest to the target. ENDS maps each
# weight to its list of {CORNER TEMP DEVIATION}; the least worst wins, and on a tie the smaller
# weight, so the choice does not depend on the order of the corners.
proc bgr::core::balance {ends} {
    set best ""
    dict for {weight list} $ends {
        set worst 0.0
        foreach entry $list {
            set worst [expr {max($worst, abs([lindex $entry 2]))}]
        }
        if {$best eq "" || $worst < [lindex $best 1] - 1e-12
                || (abs($worst - [lindex $best 1]) <= 1e-12 && $weight < [lindex $best 0])} {
            set best [list $weight $worst]
        }
    }
    if {$best eq ""} {
        return -code error "no weight to choose from"
    }
    return $best
}

# the kit's mismatch coefficients of the resistor body and of the PNP's saturation current
proc bgr::core::kit_mismatch {} {
    set base [file join $::env(PDK_ROOT) sky130A libs.tech combined continuous]
    set global [kit::text [file join $base models_global.spice]]
    set bjt [kit::text [file join $base models_bjt.spice]]
    set result {}
    foreach {key name} {resistor sw_mm_sky130_fd_pr__res_xhigh_po is sw_mm_sky130_fd_pr__pnp_05v5_W0p68L0p68_is} {
        if {![regexp -line "^\\+?\\s*$name\\s*=\\s*(\\S+)" $global -> value] || ![string is double -strict $value]} {
            return -code error "the kit sets no $name"
        }
        dict set result $key $value
    }
    # the 3.4 um PNP scales the small device's coefficient
    if {![regexp {subckt\s+sky130_fd_pr__pnp_05v5_W3p40L3p40\M.*?mm_is\s*=\s*\{([0-9.eE+-]+)\*sw_mm_sky130_fd_pr__pnp_05v5_W0p68L0p68_is} $bjt -> factor]} {
        return -code error "the kit's pnp_05v5_W3p40L3p40 gives no mm_is"
    }
    dict set result is [expr {$factor * [dict get $result is]}]
    dict set result pfet_avt_mv_um [kit::avt pfet_g5v0d10v5]
    return $result
}

# One sigma of every mismatch source in the core's own units: R1 and R2 relative, and the
# offset in series with dVBE (mV) from Q1 against Q2's eight units and the amplifier's pair
proc bgr::core::sigmas {kit margins r1_area r2_area {temp 27}} {
    set vt [expr {8.617333e-5 * ($temp + 273.15) * 1e3}]
    set is [dict get $kit is]
    dict create \
        r1 [expr {[dict get $kit resistor] / sqrt($r1_area)}] \
        r2 [expr {[dict get $kit resistor] / sqrt($r2_area)}] \
        pnp_mv [expr {$vt * $is * sqrt(1 + 1.0 / 8)}] \
        pair_mv [expr {sqrt(2) * [dict get $kit pfet_avt_mv_um] / sqrt([dict get $margins pair_w] * [dict get $margins pair_l])}]
}

# The deviation's sigma at each end, from one sigma of each source, each trimmed at 27 C like a chip
proc bgr::core::drift_sigma {models corner temps r1 r2 target sigmas nominal report} {
    set spread {}
    foreach temp $temps {
        dict set spread $temp 0.0
    }
    foreach {source args} [list \
            r1 [list 0 [dict get $sigmas r1] 0] \
            r2 [list 0 0 [dict get $sigmas r2]] \
            offset [list [expr {hypot([dict get $sigmas pnp_mv], [dict get $sigmas pair_mv])}] 0 0]] {
        set moved [trimmed $models $corner $temps $r1 $r2 $target {*}$args "" $report]
        foreach temp $temps {
            set delta [expr {[dict get $moved $temp] - [dict get $nominal $temp]}]
            dict set spread $temp [expr {hypot([dict get $spread $temp], $delta)}]
        }
    }
    return $spread
}

# The whole sizing: a dict of the chosen weight, R1, R2, the unit, and every corner's budget
proc bgr::core::size {limits marginsfile {report ""} {progress {}}} {
    set margins [margins $marginsfile]
    set rows [rows $limits]
    set target [dict get $rows target_ua]
    set corners [spice::corners $limits]
    set ends [dict get $margins ends]

    # the resistor at every corner, and tt's as the reference sheet
    set models {}
    foreach corner $corners {
        dict set models [dict get $corner name] [bgr::resistor_model $corner]
    }
    set typical ""
    foreach corner $corners {
        if {[dict get $corner process] eq "tt"} {
            set typical $corner
            break
        }
    }
    if {$typical eq ""} {
        return -code error "limits file $limits has no corner of process tt to size the core at"
    }
    dict set models @tt [dict get $models [dict get $typical name]]

    # the weight, balancing the worst ends over every corner
    lassign [dict get $margins weight_grid] first last step
    set candidates {}
    set reasons {}
    for {set index 0} {$first + $index * $step <= $last + 1e-12} {incr index} {
        set weight [format %.4f [expr {$first + $index * $step}]]
        if {[catch {
            lassign [resistors $models $typical $weight $target $report] r1 r2
            set list {}
            foreach corner $corners {
                set result [trimmed $models $corner $ends $r1 $r2 $target 0 0 0 "" $report]
                foreach temp $ends {
                    lappend list [list [dict get $corner name] $temp [dict get $result $temp]]
                }
            }
            dict set candidates $weight $list
        } message]} {
            lappend reasons "$weight: $message"
        }
    }
    if {![dict size $candidates]} {
        return -code error "no weight of the grid reaches the target of $target uA: [lindex $reasons 0]"
    }
    lassign [balance $candidates] weight worst
    say $progress [format "bgr size: PTAT weight %.4f, worst end %.3f%% over %d corners" $weight $worst [llength $corners]]
    lassign [resistors $models $typical $weight $target $report] r1 r2

    # the resistor's unit: R1 of r1_units units at unit_w, its length from the model's body
    set unit_w [dict get $margins unit_w]
    set unit_kohm [expr {$r1 / [dict get $margins r1_units]}]
    set unit_l [unit_length [dict get $models @tt] $unit_w $unit_kohm]
    set r2_units [expr {$r2 / $unit_kohm}]
    set unit_area [expr {$unit_w * $unit_l}]

    # the budget at every corner
    set kit [kit_mismatch]
    set sigmas [sigmas $kit $margins [expr {[dict get $margins r1_units] * $unit_area}] [expr {$r2_units * $unit_area}]]
    set step_pct [expr {2.0 * [dict get $margins trim_range_pct] / (2 ** [dict get $margins trim_bits] - 1)}]
    set budget {}
    foreach corner $corners {
        set name [dict get $corner name]
        set nominal [trimmed $models $corner $ends $r1 $r2 $target 0 0 0 "" $report]
        set typical_tc [trimmed $models $corner $ends $r1 $r2 $target 0 0 0 [dict get $typical name] $report]
        set spread [drift_sigma $models $corner $ends $r1 $r2 $target $sigmas $nominal $report]
        set trim_pct [expr {100.0 * ([dict get $nominal trim] - 1)}]
        set range_r2 [expr {[dict get $margins trim_range_pct] / (1 - $weight)}]
        set entry [dict create trim_r2_pct $trim_pct]
        set low 0.0
        set high 0.0
        foreach temp $ends {
            set bow [dict get $typical_tc $temp]
            set process_tc [expr {[dict get $nominal $temp] - $bow}]
            set three [expr {3 * [dict get $spread $temp]}]
            dict set entry bow_$temp $bow
            dict set entry tc_$temp $process_tc
            dict set entry mismatch_$temp $three
            set centre [dict get $nominal $temp]
            set low [expr {min($low, $centre - $three)}]
            set high [expr {max($high, $centre + $three)}]
        }
        set half [expr {$step_pct / 2.0}]
        set line [dict get $rows line_pct]
        set low [expr {$low - $half - $line}]
        set high [expr {$high + $half + $line}]
        set floor [expr {100.0 * ([dict get $rows low_ua] / $target - 1)}]
        set ceiling [expr {100.0 * ([dict get $rows high_ua] / $target - 1)}]
        dict set entry half_step $half
        dict set entry line $line
        dict set entry low $low
        dict set entry high $high
        dict set entry margin [expr {min($low - $floor, $ceiling - $high)}]
        dict set entry trim_fits [expr {abs($trim_pct) <= $range_r2}]
        dict set budget $name $entry
    }

    dict create weight $weight worst $worst r1_kohm $r1 r2_kohm $r2 target_ua $target \
        diode_ua [expr {$weight * $target}] unit_w $unit_w unit_l $unit_l unit_kohm $unit_kohm \
        r1_units [dict get $margins r1_units] r2_units $r2_units step_pct $step_pct sigmas $sigmas \
        budget $budget ends $ends rows $rows candidates [dict size $candidates] margins $margins
}

proc bgr::core::say {progress line} {
    if {$progress ne ""} {
        {*}$progress $line
    }
}

# the length (um, on the 5 nm grid) of a body of width W whose model value at 25 C is KOHM
proc bgr::core::unit_length {model w kohm} {
    set low 3.0
    set high 1000.0
    if {[bgr::body $model $w $low] / 1e3 > $kohm} {
        return -code error "a unit of [format %.3f $kohm] kohm is shorter than 3 um at $w um wide"
    }
    for {set step 0} {$step < 100} {incr step} {
        set middle [expr {($low + $high) / 2}]
        if {[bgr::body $model $w $middle] / 1e3 < $kohm} {
            set low $middle
        } else {
            set high $middle
        }
    }
    expr {round($low / 0.005) * 0.005}
}

# the record's text
proc bgr::core::record_text {result limits marginsfile report} {
    set text "# Written by nascent-sizer bgr size from [spice::relative $limits], [spice::relative $marginsfile] and [spice::relative $report]; do not edit\n"
    append text "record 1 kit sky130A block bgr\n\n"
    append text "# the core: PTAT weight at tt and 27 C, Q1's current, R1 and R2 drawn at 25 C on the typical sheet\n"
    append text [format "core target_ua %.3f weight %.4f diode_ua %.4f r1_kohm %.4f r2_kohm %.4f\n" \
        [dict get $result target_ua] [dict get $result weight] [dict get $result diode_ua] \
        [dict get $result r1_kohm] [dict get $result r2_kohm]]
    append text [format "unit res_xhigh_po w %g l %g kohm %.4f r1_units %d r2_units %.3f\n" \
        [dict get $result unit_w] [dict get $result unit_l] [dict get $result unit_kohm] \
        [dict get $result r1_units] [dict get $result r2_units]]
    append text [format "trim bits %d step_pct %.4f range_pct %g\n\n" [dict get $result margins trim_bits] \
        [dict get $result step_pct] [dict get $result margins trim_range_pct]]
    set sigmas [dict get $result sigmas]
    append text [format "# one sigma from the kit's mismatch coefficients: R1 %.3f%%, R2 %.3f%%, Q1 against Q2 %.4f mV, amplifier pair %.3f mV\n" \
        [expr {100 * [dict get $sigmas r1]}] [expr {100 * [dict get $sigmas r2]}] [dict get $sigmas pnp_mv] [dict get $sigmas pair_mv]]
    append text "# The iref row's budget at every corner (%): R2's trim at 27 C; at each end the temperature bow with\n"
    append text "# tt's resistor TC, the process part of the corner's TC and 3 sigma of mismatch; half a trim step and\n"
    append text "# the line row, both taken whole; the lowest and highest IREF that these give, and the margin to the row\n"
    foreach {name entry} [dict get $result budget] {
        set fields [list trim_r2_pct [dict get $entry trim_r2_pct]]
        foreach temp [dict get $result ends] {
            lappend fields bow_$temp [dict get $entry bow_$temp] tc_$temp [dict get $entry tc_$temp] \
                mismatch_$temp [dict get $entry mismatch_$temp]
        }
        lappend fields half_step [dict get $entry half_step] line [dict get $entry line] \
            low [dict get $entry low] high [dict get $entry high] margin [dict get $entry margin]
        append text [format "budget %-8s" $name]
        foreach {key value} $fields {
            append text [format " %s %.3f" [string map {- m} $key] $value]
        }
        append text \n
    }
    set short [lsort -real -index 1 [lmap {name entry} [dict get $result budget] {
        expr {[dict get $entry margin] < 0 ? [list $name [dict get $entry margin]] : [continue]}
    }]]
    set outside [lmap {name entry} [dict get $result budget] {expr {[dict get $entry trim_fits] ? [continue] : $name}}]
    if {[llength $outside]} {
        append text "# R2's trim at [join $outside {, }] lies outside the trim's range\n"
    } else {
        append text [format "# R2's trim at every corner lies inside the trim's range of %.1f%% either way\n" \
            [expr {[dict get $result margins trim_range_pct] / (1 - [dict get $result weight])}]]
    }
    if {[llength $short]} {
        append text "# the budget does not close at [join [lmap item $short {format "%s (%.3f%% short)" {*}$item}] {, }]; no curvature correction is added yet\n"
    } else {
        append text "# the budget closes at every corner\n"
    }
    return $text
}

proc bgr::core::write {text out} {
    file mkdir [file dirname $out]
    set channel [open $out.partial w]
    puts -nonewline $channel $text
    close $channel
    file rename -force $out.partial $out
    return $out
}

proc bgr::size_command {arguments} {
    set root $bgr::core::root
    set given [options $arguments [dict create \
        limits [file join $root signoff bgr.limits.toml] margins [file join $root design bgr margins.tcl] \
        report [file join $root design bgr characterisation.rst] out [file join $root design bgr sizing.tcl]]]
    if {$given eq "help"} {
        puts "usage: nascent-sizer bgr size \[--limits F\] \[--margins F\] \[--report F\] \[--out F\]
chooses the PTAT weight of the bandgap core that balances the worst ends of the iref row over every
corner of the limits file (default signoff/bgr.limits.toml), with VBE and dVBE at the diodes' own
current from the characterisation report (default design/bgr/characterisation.rst) and the
resistor's R(T) from the kit's model at each corner, and R1 and R2 for the centre of the
iref_trimmed row. Writes the bandgap's record (default design/bgr/sizing.tcl) through a temporary
file, with the iref row's budget at every corner: the bow, the process part of the resistor's TC,
half a trim step, the line row and 3 sigma of mismatch from the kit's coefficients."
        exit 0
    }
    set start [clock milliseconds]
    if {[catch {
        set result [bgr::core::size [dict get $given limits] [dict get $given margins] [dict get $given report] {puts stderr}]
        set text [bgr::core::record_text $result [dict get $given limits] [dict get $given margins] [dict get $given report]]
        bgr::core::write $text [dict get $given out]
    } message]} {
        die $message
    }
    puts -nonewline $text
    puts [format "wrote %s in %.1f s" [dict get $given out] [expr {([clock milliseconds] - $start) / 1000.0}]]
}
