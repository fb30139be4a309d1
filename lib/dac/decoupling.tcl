# VBN's kick from the stepping nets at the settling instant, and the decoupling it needs

source [file join [file dirname [file normalize [info script]]] handcalc.tcl]
source [file join [file dirname [file normalize [info script]]] design.tcl]
source [file join [file dirname [file normalize [info script]]] .. rst.tcl]

namespace eval decoupling {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable cells 15
    variable row settling
    variable m1 {@m.xdut.xu1.xm1.msky130_fd_pr__nfet_g5v0d10v5}
    variable decap {@m.xdut.xbias.xmc4.msky130_fd_pr__nfet_01v8}
    # VBN's admittance is read at the middle frequency. Below about 1 MHz VCASC and VDRV follow
    # VBN through bias_n and hide part of its capacitance, and above about 50 MHz the units'
    # internal nodes add conductance. Without MC4 at tt a reading at 1 MHz gives 0.86 pF where the
    # kick sees 1.33 pF. The outer readings must agree with the middle one within plateau_pct, which
    # catches a design that moves either edge.
    variable frequencies {5e6 10e6 20e6}
    variable plateau_pct 5
    # schematic's decap area against the record's
    variable area_tolerance 1e-3
}

proc decoupling::number {name value} {
    if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
        return -code error "$name '$value' is not a number"
    }
    return $value
}

proc decoupling::positive {name value} {
    number $name $value
    if {$value <= 0} {
        return -code error "$name $value is not positive"
    }
    return $value
}

# Kick of VBN in LSB at time T after the stepping nets' midpoint: the charge SWING x COUPLING shared
# onto TOTAL, each unit's current moved by gm, decaying through R. Units are SI (V, F, ohm, s).
proc decoupling::kick {cells gm_id swing coupling r total t} {
    foreach {name value} [list cells $cells gm/I $gm_id swing $swing coupling $coupling \
            resistance $r capacitance $total] {
        positive $name $value
    }
    number time $t
    if {$t < 0} {
        return -code error "time $t is negative"
    }
    expr {$cells / 2.0 * $gm_id * $swing * $coupling / $total * exp(-$t / ($r * $total))}
}

# The least capacitance to add at VBN, on top of OTHER, that keeps the kick at T at or under
# TARGET. The added capacitor is taken as ideal: R, gm/I and the coupling stay as they are, and the
# step stays a charge placed at the midpoint that decays with one pole, so the input's ramp and the
# slow drift of the bias loops are left out. The kick peaks at a total of T / R, so below that more
# capacitance makes it larger, and the answer is searched above max(OTHER, T / R).
proc decoupling::least_capacitance {cells gm_id swing coupling r other t target} {
    positive target $target
    if {[kick $cells $gm_id $swing $coupling $r $other $t] <= $target} {
        return 0.0
    }

    # bracket the answer above the peak, then halve the bracket
    set low [expr {max($other, $t / $r)}]
    set high [expr {2 * $low}]
    set steps 0
    while {[kick $cells $gm_id $swing $coupling $r $high $t] > $target} {
        set high [expr {2 * $high}]
        if {[incr steps] > 200} {
            return -code error "no capacitance up to $high F brings the kick under $target LSB"
        }
    }
    for {set step 0} {$step < 200 && $high - $low > 1e-9 * $high} {incr step} {
        set middle [expr {($low + $high) / 2}]
        if {[kick $cells $gm_id $swing $coupling $r $middle $t] > $target} {
            set low $middle
        } else {
            set high $middle
        }
    }
    expr {$high - $other}
}

# the settling row's maximum, in seconds
proc decoupling::settle_time {limitsfile} {
    variable row
    set spec [spice::spec $limitsfile $row]
    if {![dict exists $spec max]} {
        return -code error "limits file $limitsfile: row $row has no max"
    }
    set max [dict get $spec max]
    if {[catch {positive "row $row's max" $max}]} {
        return -code error "limits file $limitsfile: row $row has max '$max', not a positive number"
    }
    if {![dict exists $spec unit] || [dict get $spec unit] ne "ns"} {
        return -code error "limits file $limitsfile: row $row is not given in ns"
    }
    expr {$max * 1e-9}
}

# the corner's logic supply, which the D lines and the buffers swing through
proc decoupling::swing {corner} {
    set name [dict get $corner name]
    if {![dict exists $corner params vddl]} {
        return -code error "corner $name has no vddl parameter"
    }
    set vddl [dict get $corner params vddl]
    if {[catch {positive vddl $vddl}]} {
        return -code error "corner $name has vddl '$vddl', not a positive number"
    }
    return $vddl
}

# The full-scale point of the fullscale bench's circuit with a unit AC current into IREF: gm/I of
# XU1's M1, the decap's size and capacitance, and VBN's admittance at each frequency.
proc decoupling::deck {corner cells {with_decap 1}} {
    variable root
    variable m1
    variable decap
    variable frequencies
    set deck "* decoupling, VBN at full scale\n"
    append deck [spice::header $corner] $cells
    append deck [handcalc::bench_circuit [file join $root benches fullscale.sp]] \n
    append deck "IVBN 0 IREF dc 0 ac 1\n"
    append deck ".control\nset num_threads=1\nop\n"
    append deck "let gm_id = $m1\[gm\] / $m1\[id\]\nprint gm_id\n"
    if {$with_decap} {
        append deck "let decap_f = $decap\[cgg\]\nlet decap_w = $decap\[w\]\nlet decap_l = $decap\[l\]\n"
        append deck "print decap_f decap_w decap_l\n"
    }
    set index 0
    foreach frequency $frequencies {
        incr index
        append deck "ac lin 1 $frequency $frequency\n"
        append deck "let g_$index = real(1 / v(IREF))\n"
        append deck "let c_$index = imag(1 / v(IREF)) / (2 * pi * real(frequency))\n"
        append deck "print g_$index c_$index\n"
    }
    append deck ".endc\n.end\n"
    return $deck
}

# VBN's conductance and capacitance at the middle frequency from READINGS {frequency g c ...},
# once the outer readings agree with it
proc decoupling::plateau {readings} {
    variable plateau_pct
    if {[llength $readings] != 9} {
        return -code error "the admittance needs three readings, not [expr {[llength $readings] / 3}]"
    }
    lassign [lrange $readings 3 5] frequency g c
    foreach {name value} [list conductance $g capacitance $c] {
        if {[catch {positive $name $value}]} {
            return -code error "VBN's $name at [format %g $frequency] Hz is '$value', not a positive number"
        }
    }
    foreach {other og oc} [concat [lrange $readings 0 2] [lrange $readings 6 8]] {
        foreach {name value middle} [list conductance $og $g capacitance $oc $c] {
            set change [expr {100.0 * abs($value - $middle) / $middle}]
            if {$change > $plateau_pct} {
                return -code error [format "VBN's %s moves %.1f%% from %g to %g Hz, more than %g%%, so the admittance is not one R and one C there" \
                    $name $change $frequency $other $plateau_pct]
            }
        }
    }
    list $g $c
}

# runs the deck of CORNER and returns gm_id, r, c, and decap_f and decap_area (um2) with the decap
proc decoupling::measure {corner cells workdir {with_decap 1}} {
    variable frequencies
    set name [dict get $corner name]
    set figures [spice::run $workdir [deck $corner $cells $with_decap] [rails::of $corner]]
    set keys {gm_id}
    if {$with_decap} {
        lappend keys decap_f decap_w decap_l
    }
    foreach index {1 2 3} {
        lappend keys g_$index c_$index
    }
    foreach key $keys {
        if {![dict exists $figures $key]} {
            return -code error "corner $name: the VBN run printed no $key (log [file join $workdir run.log])"
        }
    }
    set readings {}
    foreach frequency $frequencies index {1 2 3} {
        lappend readings $frequency [dict get $figures g_$index] [dict get $figures c_$index]
    }
    if {[catch {plateau $readings} result]} {
        return -code error "corner $name: $result"
    }
    lassign $result g c
    set gm_id [dict get $figures gm_id]
    if {[catch {positive gm/I $gm_id}]} {
        return -code error "corner $name: M1's gm/I is '$gm_id', not a positive number"
    }
    set measured [dict create gm_id $gm_id r [expr {1.0 / $g}] c $c]
    if {$with_decap} {
        if {[catch {positive capacitance [dict get $figures decap_f]}]} {
            return -code error "corner $name: MC4's gate capacitance is '[dict get $figures decap_f]', not a positive number"
        }
        dict set measured decap_f [dict get $figures decap_f]
        dict set measured decap_area [expr {[dict get $figures decap_w] * [dict get $figures decap_l] * 1e12}]
    }
    return $measured
}

# the schematic's decap against the record's, in um2 of gate
proc decoupling::same_area {schematic record} {
    variable area_tolerance
    if {abs($schematic / $record - 1) > $area_tolerance} {
        return -code error [format "the schematic's MC4 has %.3f um2 of gate, the record's vbn_cap %.3f um2 (rebuild the schematic with nascent-sizer netlist)" \
            $schematic $record]
    }
}

# the greatest kick of ROWS
proc decoupling::worst {rows} {
    if {![llength $rows]} {
        return -code error "no corners to judge"
    }
    set worst [lindex $rows 0]
    foreach row [lrange $rows 1 end] {
        if {[dict get $row kick] > [dict get $worst kick]} {
            set worst $row
        }
    }
    return $worst
}

# a corner fails once its kick reaches the margin
proc decoupling::judge {rows margin} {
    set failures {}
    foreach row $rows {
        if {[dict get $row kick] >= $margin} {
            lappend failures [format "corner %s: kick %.4f LSB reaches the margin of %g LSB" \
                [dict get $row corner] [dict get $row kick] $margin]
        }
    }
    return $failures
}

# One row per corner of the limits file. Every input is read before the first run.
proc decoupling::table {limitsfile marginsfile recordfile spicedir workdir {progress {}}} {
    variable cells
    set corners [spice::corners $limitsfile]
    set t [settle_time $limitsfile]
    set margins [design::read $marginsfile]
    set coupling [expr {[dict get $margins vbn_coupling_ff] * 1e-15}]
    set target [dict get $margins vbn_kick_lsb]
    set fields [record::device [record::read $recordfile] vbn_cap]
    set area [expr {[dict get $fields w] * [dict get $fields l]}]
    set swings [lmap corner $corners {swing $corner}]
    set text [handcalc::cells $spicedir][handcalc::includes $spicedir]

    set rows {}
    foreach corner $corners swing $swings {
        set name [dict get $corner name]
        if {[llength $progress]} {
            {*}$progress "decoupling: $name"
        }
        set measured [measure $corner $text [file join $workdir $name]]
        if {[catch {same_area [dict get $measured decap_area] $area} message]} {
            return -code error "corner $name: $message"
        }
        dict with measured {}
        # the coupling lands on VBN as well
        set total [expr {$c + $coupling}]
        set other [expr {$total - $decap_f}]
        if {$other <= 0} {
            return -code error [format "corner %s: MC4's %.3f pF is more than VBN's whole %.3f pF" $name [expr {$decap_f * 1e12}] [expr {$total * 1e12}]]
        }
        set least [least_capacitance $cells $gm_id $swing $coupling $r $other $t $target]
        lappend rows [dict create corner $name r_kohm [expr {$r / 1e3}] c_pf [expr {$c * 1e12}] \
            tau_ns [expr {$r * $total * 1e9}] gm_id $gm_id swing $swing \
            kick [kick $cells $gm_id $swing $coupling $r $total $t] \
            decap_pf [expr {$decap_f * 1e12}] least_pf [expr {$least * 1e12}] \
            least_um2 [expr {$least / ($decap_f / $area)}]]
    }
    return [dict create rows $rows margin $target coupling_ff [dict get $margins vbn_coupling_ff] t_ns [expr {$t * 1e9}]]
}

proc decoupling::format_table {rows} {
    set columns {
        corner   Corner               %s
        r_kohm   "R_vbn (kohm)"       %.2f
        c_pf     "C_total (pF)"       %.3f
        tau_ns   "tau (ns)"           %.1f
        gm_id    "gm/I (1/V)"         %.3f
        swing    "Swing (V)"          %.2f
        kick     "Kick (LSB)"         %.4f
        decap_pf "MC4 (pF)"           %.3f
        least_pf "Least decap (pF)"   %.3f
    }
    rst::table $columns $rows
}

proc decoupling::report {result} {
    set worst [worst [dict get $result rows]]
    set text [format_table [dict get $result rows]]
    append text \n [format "worst corner %s: kick %.4f LSB at %g ns with %g fF of coupling, against %g LSB" \
        [dict get $worst corner] [dict get $worst kick] [dict get $result t_ns] \
        [dict get $result coupling_ff] [dict get $result margin]]
    append text \n [format "least decap there: %.3f pF (%.0f um2 of thin gate), MC4 has %.3f pF" \
        [dict get $worst least_pf] [dict get $worst least_um2] [dict get $worst decap_pf]]
    return $text
}
