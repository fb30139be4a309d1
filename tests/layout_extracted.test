# Hand checks of the DAC's extracted view, and the reader behind them
# needs: extracted

source [file join $::root lib dac extracted.tcl]
source [file join $::root lib dac handcalc.tcl]
source [file join $::root lib dac design.tcl]
source [file join $::root tests extracted.tcl]

set work [makeDirectory layout_extracted_work]
set tech [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.tech]
set limits [file join $::root signoff dac.limits.toml]
set margins [design::read [file join $::root design margins.tcl]]

proc case {name} {
    file join $::root tests cases $name
}

# the array of the committed record, extracted by sign-off with and without wire resistance,
# built once for the whole suite by tests/all.tcl
proc built {} {
    suite_views {c rc}
}

# the fullscale bench's circuit on an extracted netlist at tt, with PRINTS after its operating point
proc full_scale_point {netlist folder prints} {
    global limits
    set corner [spice::corner $limits tt]
    set deck "* full-scale operating point of the extracted dac\n"
    append deck [spice::header $corner] ".include [file normalize $netlist]\n"
    append deck [conditions::params [conditions::read]]
    append deck [handcalc::bench_circuit [file join $::root benches fullscale.sp]]
    append deck "\n.control\nset num_threads=1\nop\n"
    append deck "let ioutp_ua = (v(AVDD) - v(OUTP)) / @rp\[resistance\] * 1e6\n"
    append deck "let ioutn_ua = (v(AVDD) - v(OUTN)) / @rn\[resistance\] * 1e6\n"
    append deck "let ifs_ua = ioutp_ua - ioutn_ua\n"
    append deck "let iavdd_ua = -i(VAVDD) * 1e6\n"
    append deck [join $prints \n] "\nprint ifs_ua ioutp_ua ioutn_ua iavdd_ua"
    foreach line $prints {
        regexp {^let (\S+)} $line -> name
        append deck " $name"
    }
    append deck "\n.endc\n.end\n"
    spice::run [file join $::work $folder] $deck [rails::of $corner]
}

# The full-scale point of the view with wire resistance at tt, with the sources of cells 1 and 15
# printed, simulated once for the two tests that read it
proc rc_full_scale {} {
    if {![info exists ::rc_full_scale]} {
        set views [built]
        set netlist [extracted::read [dict get $views rc]]
        set prints {}
        foreach cell {xu1 xu15} {
            set index 0
            foreach node [extracted::sources $netlist sky130_fd_pr__nfet_g5v0d10v5 ${cell}_n1 IREF] {
                lappend prints "let ${cell}_source$index = v(xdut.[string tolower $node])"
                incr index
            }
        }
        set ::rc_full_scale [full_scale_point [dict get $views rc] full_scale_rc $prints]
    }
    return $::rc_full_scale
}

proc inputs {} {
    lmap k {1 2 3 4 5 6 7 8 9 10 11 12 13 14 15} {string cat D $k}
}

# reader

test extracted-number-suffix "a value with a scale suffix reads in base units" -body {
    lmap text {1.5f 2e-16 12.5 3MEG} {format %.4g [extracted::number $text]}
} -result {1.5e-15 2e-16 12.5 3e+06}

test extracted-number-garbled "a value that is not a number fails" -body {
    extracted::number onefemto
} -returnCodes error -result {'onefemto' is not a number}

test extracted-read-missing "a missing netlist fails" -body {
    extracted::read [case extracted_none.spice]
} -returnCodes error -match glob -result {extracted netlist *extracted_none.spice cannot be read}

test extracted-read-short-capacitor "a capacitor line cut short fails with its line" -body {
    extracted::read [case extracted_garbled.spice]
} -returnCodes error -match glob -result {*extracted_garbled.spice, line 4: a capacitor needs two nodes and a value: C1 D1}

test extracted-read-no-model "a device without a kit model fails" -body {
    extracted::read [case extracted_no_model.spice]
} -returnCodes error -match glob -result {*line 3: a device with no kit model:*}

test extracted-read-bad-value "a capacitor value that is not a number fails" -body {
    extracted::read [case extracted_bad_value.spice]
} -returnCodes error -match glob -result {*line 3: 'onefemto' is not a number}

test extracted-read-no-subckt "a netlist without its .subckt line fails" -body {
    extracted::read [case extracted_no_subckt.spice]
} -returnCodes error -match glob -result {*has no .subckt line}

test extracted-read-small "the small case reads its ports and elements" -body {
    set netlist [extracted::read [case extracted_small.spice]]
    list [dict get $netlist ports] [llength [dict get $netlist devices]] \
        [llength [dict get $netlist capacitors]] [llength [dict get $netlist resistors]]
} -result {{D1 D2 IREF VSS} 3 4 3}

# Both capacitors run between D and IREF, one written IREF first and on a piece of IREF.
test extracted-coupling-either-order "coupling counts both node orders and every piece of a net" -body {
    set netlist [extracted::read [case extracted_small.spice]]
    list [format %.3g [extracted::coupling $netlist {D1 D2} IREF]] \
        [format %.3g [extracted::coupling $netlist IREF {D1 D2}]] \
        [format %.3g [extracted::coupling $netlist IREF D2]]
} -result {1.75e-15 1.75e-15 2.5e-16}

test extracted-coupling-missing-net "a net that the netlist lacks fails, not a coupling of zero" -body {
    extracted::coupling [extracted::read [case extracted_small.spice]] {D1 D3} IREF
} -returnCodes error -result {the extracted netlist has no net D3}

test extracted-sources "the source is found with the drain on either end of the channel" -body {
    lsort [extracted::sources [extracted::read [case extracted_small.spice]] sky130_fd_pr__nfet_g5v0d10v5 xu1_n1 IREF]
} -result {VSS__a1 VSS__a2}

test extracted-sources-none "no device on the nets fails" -body {
    extracted::sources [extracted::read [case extracted_small.spice]] sky130_fd_pr__nfet_g5v0d10v5 xu2_n1 IREF
} -returnCodes error -match glob -result {*no sky130_fd_pr__nfet_g5v0d10v5 with its gate on IREF and a channel end on xu2_n1}

# hand figures

test extracted-within-edges "30% holds just inside and fails just past, on either side" -body {
    list [extracted::within 1.29 1.0 0.3] [extracted::within 1.31 1.0 0.3] \
        [extracted::within 0.71 1.0 0.3] [extracted::within 0.69 1.0 0.3]
} -result {1 0 1 0}

test extracted-within-zero-estimate "an estimate of zero cannot be compared" -body {
    extracted::within 1e-15 0 0.3
} -returnCodes error -match glob -result {cannot compare*}

test extracted-crossing-hand "one crossing of 0.26 um under 0.6 um from the kit's coefficients" -body {
    set coefficients [extracted::crossing_coefficients $tech m2 m3]
    list $coefficients [format %.2f [expr {[extracted::crossing_estimate 1 0.26 0.6 $coefficients] * 1e18}]]
} -result {{area 86.19 upper_edge 69.85 lower_edge 44.43} 103.08}

test extracted-crossing-zero-width "a crossing of zero width fails" -body {
    extracted::crossing_estimate 15 0 0.6 {area 1 upper_edge 1 lower_edge 1}
} -returnCodes error -result {a crossing needs a positive count and widths, not '0'}

test extracted-tech-missing-line "a technology file without the overlap line fails" -body {
    extracted::crossing_coefficients [case extracted_tech_no_overlap.tech] m2 m3
} -returnCodes error -match glob -result {*has no 'defaultoverlap allm3 metal3 allm2 metal2' line with a number}

test extracted-tech-garbled "an overlap line whose value is not a number fails" -body {
    extracted::crossing_coefficients [case extracted_tech_garbled.tech] m2 m3
} -returnCodes error -match glob -result {*has no 'defaultoverlap allm3 metal3 allm2 metal2' line with a number}

test extracted-bus-resistance "met1 and met3 of 2 um each in parallel" -body {
    format %.6f [extracted::bus_resistance $tech {m1 2.0 m3 2.0}]
} -result 0.017078

test extracted-bus-resistance-width "a bus layer of no width fails" -body {
    extracted::bus_resistance $tech {m1 0 m3 2.0}
} -returnCodes error -result {bus width on m1 must be positive, not '0'}

test extracted-bus-drop-hand "two sinks of 1 mA at 10 and 20 um on 1 ohm/um" -body {
    list [extracted::bus_drop {{10 1e-3} {20 1e-3}} 0 20 1.0] [extracted::bus_drop {{10 1e-3} {20 1e-3}} 0 15 1.0]
} -result {0.03 0.025}

test extracted-bus-drop-orders "the sinks in either order, and the bus run the other way" -body {
    list [extracted::bus_drop {{20 1e-3} {10 1e-3}} 0 20 1.0] [extracted::bus_drop {{-10 1e-3} {-20 1e-3}} 0 -20 1.0] \
        [extracted::bus_drop {{-10 1e-3} {30 1e-3}} 0 20 1.0]
} -result {0.03 0.03 0.02}

test extracted-drawn-missing "drawn sizes without a key fail" -body {
    extracted::drawn [case drawn_missing_pitch.txt]
} -returnCodes error -match glob -result {*drawn_missing_pitch.txt have no pitch_um}

test extracted-drawn-no-file "missing drawn sizes fail" -body {
    extracted::drawn [case drawn_none.txt]
} -returnCodes error -match glob -result {drawn sizes *drawn_none.txt cannot be read}

# the extracted array

# Each D line crosses the VBN bus once, met2 under met3 at a right angle, and nothing else of
# it runs near VBN. A crossing on another layer, a D line run beside VBN or a missing shield
# would move the figure far from the estimate.
test extracted-d-vbn-coupling "the extracted D-to-VBN capacitance agrees with the drawn crossings within 30%" -body {
    set views [built]
    set drawn [extracted::drawn [dict get $views drawn]]
    set estimate [extracted::crossing_estimate [dict get $drawn d_crossings] [dict get $drawn d_width_um] \
        [dict get $drawn vbn_width_um] [extracted::crossing_coefficients $tech m2 m3]]
    set coupling [extracted::coupling [extracted::read [dict get $views c]] [inputs] IREF]
    puts [format "    D1 ... D15 to VBN: %.3f fF extracted, %.3f fF from %d crossings of %.2f um under %.2f um" \
        [expr {$coupling * 1e15}] [expr {$estimate * 1e15}] [dict get $drawn d_crossings] \
        [dict get $drawn d_width_um] [dict get $drawn vbn_width_um]]
    extracted::within $coupling $estimate 0.3
} -result 1

# The nets that step with the code: the inputs, the buffers' outputs and the switch gates. Each
# counts with a full VDDL swing, as the decoupling check assumes. The switch drains move in
# opposite directions and are printed apart.
test extracted-stepping-coupling "the stepping nets couple less into VBN than the decoupling budget" -body {
    set netlist [extracted::read [dict get [built] c]]
    set total 0.0
    set parts {}
    foreach {label nets} [list D [inputs] \
            db [lmap k {1 2 3 4 5 6 7 8 9 10 11 12 13 14 15} {string cat xu $k _db}] \
            dd [lmap k {1 2 3 4 5 6 7 8 9 10 11 12 13 14 15} {string cat xu $k _dd}] \
            gp [lmap k {1 2 3 4 5 6 7 8 9 10 11 12 13 14 15} {string cat xu $k _gp}] \
            gn [lmap k {1 2 3 4 5 6 7 8 9 10 11 12 13 14 15} {string cat xu $k _gn}]] {
        set value [extracted::coupling $netlist $nets IREF]
        set total [expr {$total + $value}]
        lappend parts [format "%s %.3f" $label [expr {$value * 1e15}]]
    }
    set drains [lmap side {n2p n2n} {
        format "%s %.3f" $side [expr {[extracted::coupling $netlist \
            [lmap k {1 2 3 4 5 6 7 8 9 10 11 12 13 14 15} {string cat xu $k _$side}] IREF] * 1e15}]
    }]
    puts [format "    stepping nets to VBN: %.3f fF (%s), budget %s fF; switch drains %s" \
        [expr {$total * 1e15}] [join $parts {, }] [dict get $::margins vbn_coupling_ff] [join $drains {, }]]
    expr {$total * 1e15 < [dict get $::margins vbn_coupling_ff]}
} -result 1

# The VSS bus runs on met1 and met3 of the drawn widths, joined every half pitch. Between the
# sources of cell 1 (next to the reference) and cell 15 (the far end) it carries the currents of
# the cells beyond each point and of the bias further out. A missing strap or via array, or a bus
# on one layer only, would move the drop by far more than 30%.
test extracted-vss-drop "the VSS bus drop from cell 1 to cell 15 at full scale agrees with the hand figure within 30%" -body {
    set views [built]
    set drawn [extracted::drawn [dict get $views drawn]]
    set point [rc_full_scale]
    set average {{point cell} {
        set values [lmap key [dict keys $point ${cell}_source*] {dict get $point $key}]
        expr {[tcl::mathop::+ {*}$values] / [llength $values]}
    }}
    set drop [expr {[apply $average $point xu15] - [apply $average $point xu1]}]

    # every cell sinks the current of its two loads; the bias takes the rest of AVDD's but IREF's 20 uA
    set cell_current [expr {([dict get $point ioutp_ua] + [dict get $point ioutn_ua]) / 15 * 1e-6}]
    set bias_current [expr {([dict get $point iavdd_ua] - [dict get $point ioutp_ua] - [dict get $point ioutn_ua] - 20) * 1e-6}]
    set centres [dict get $drawn unit_centres_um]
    set sinks [lmap {name x} $centres {list $x $cell_current}]
    lappend sinks [list 1e9 $bias_current]
    set ohm_per_um [extracted::bus_resistance $tech [list m1 [dict get $drawn vss_m1_width_um] m3 [dict get $drawn vss_m3_width_um]]]
    set hand [extracted::bus_drop $sinks [dict get $centres XU1] [dict get $centres XU15] $ohm_per_um]
    puts [format "    VSS from cell 1 to cell 15: %.1f uV extracted with wire resistance, %.1f uV from the hand calculation (%.4f ohm/um, %.2f uA per cell, %.2f uA of bias)" \
        [expr {$drop * 1e6}] [expr {$hand * 1e6}] $ohm_per_um [expr {$cell_current * 1e6}] [expr {$bias_current * 1e6}]]
    extracted::within $drop $hand 0.3
} -result 1

# Stands in for the wire resistance that sign-off leaves out of the array: the full scale at tt
# with and without it.
test extracted-full-scale-rc "the full scale at tt with wire resistance is within 0.1% of the capacitance-only view" -body {
    set views [built]
    set with [dict get [rc_full_scale] ifs_ua]
    set without [dict get [full_scale_point [dict get $views c] full_scale_c {}] ifs_ua]
    puts [format "    full scale at tt: %.3f uA with wire resistance, %.3f uA without" $with $without]
    expr {abs($with / $without - 1) < 1e-3}
} -result 1

cleanupTests
