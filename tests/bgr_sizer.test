# The bandgap core's sizer: the weight, the record it writes and the budget against an ideal core in ngspice

source [file join $::root lib bgr sizer.tcl]
source [file join $::root tests command.tcl]

set work [makeDirectory bgr_sizer_work]
set cases [file join $::root tests cases bgr]
set limits [file join $::root signoff bgr.limits.toml]
set record [file join $::root design bgr sizing.tcl]

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# the record's core line and one corner's budget as dicts
proc core_line {text} {
    regexp -line {^core (.*)$} $text -> fields
    return $fields
}

proc budget_line {text corner} {
    regexp -line "^budget $corner +(.*)\$" $text -> fields
    return $fields
}

# the weight

# ends of two weights at two corners: 0.06 is worse at a, 0.05 at b, and 0.05's worst is the least
set ends_forward {
    0.05 {{a -40 -2.0} {a 125 1.0} {b -40 -2.9} {b 125 0.5}}
    0.06 {{a -40 -3.1} {a 125 1.5} {b -40 -2.2} {b 125 0.8}}
}
set ends_reversed {
    0.06 {{b 125 0.8} {b -40 -2.2} {a 125 1.5} {a -40 -3.1}}
    0.05 {{b 125 0.5} {b -40 -2.9} {a 125 1.0} {a -40 -2.0}}
}

test bgr-balance-orders "the weight is the same whichever order the corners and weights come in" -body {
    list [bgr::core::balance $ends_forward] [bgr::core::balance $ends_reversed]
} -result {{0.05 2.9} {0.05 2.9}}

test bgr-balance-tie "of two weights with the same worst end the smaller is taken, in either order" -body {
    list [lindex [bgr::core::balance {0.07 {{a -40 -2.5}} 0.06 {{a 125 2.5}}}] 0] \
        [lindex [bgr::core::balance {0.06 {{a 125 2.5}} 0.07 {{a -40 -2.5}}}] 0]
} -result {0.06 0.06}

test bgr-balance-empty "no weight to choose from fails" -body {
    bgr::core::balance {}
} -returnCodes error -result {no weight to choose from}

test bgr-target-unreachable "a target that puts the diodes outside the characterisation fails with the reason" -body {
    set text [string map {"min = 19.9\nmax = 20.1" "min = 999\nmax = 1001"} [read_text $limits]]
    set other [makeFile $text limits_1ma.toml $work]
    bgr::core::size $other [file join $::root design bgr margins.tcl]
} -returnCodes error -match glob -result {no weight of the grid reaches the target of 1000.0 uA: 0.0200: emitter current '*' uA lies outside the characterisation's 0.5 to 20 uA}

# the margins file

foreach {name message} {
    missing_key {*'pair_l' is missing}
    garbled {*is not a key and one value}
    grid_reversed {*weight_grid must rise*}
} {
    test bgr-margins-$name "bandgap margins $name fail" \
        -body [list bgr::core::margins [file join $cases margins_$name.tcl]] -returnCodes error -match glob -result $message
}

# the record

test bgr-size-record "the command writes the committed record" -body {
    set out [file join $work sizing.tcl]
    lassign [run_command bgr size --out $out] code output
    puts "    [lindex [split [string trim $output] \n] end]"
    list $code [expr {[read_text $out] eq [read_text $record]}]
} -result {0 1}

test bgr-size-keeps "a failed run leaves an earlier record as it was" -body {
    set out [file join $work kept.tcl]
    set channel [open $out w]
    puts -nonewline $channel "earlier\n"
    close $channel
    lassign [run_command bgr size --margins [file join $cases margins_garbled.tcl] --out $out] code output
    list $code [read_text $out]
} -result {1 {earlier
}}

# Second simulation: an ideal core in ngspice on the kit's PNPs at tt, R1 and R2 from the record
# scaled by the model's k(T), with an ideal amplifier and mirror. The budget's bow at tt must agree.
# The core also balances with no PTAT current at all, both diodes off and the amplifier content,
# so ngspice starts from the diodes' voltages at the record's diode current.
proc ideal_core {temp r1 r2 diode} {
    set vbe [expr {[bgr::vbe_mv tt $temp $diode] / 1e3}]
    set dvbe [expr {[bgr::dvbe_mv tt $temp $diode] / 1e3}]
    set deck "* ideal bandgap core at $temp C\n"
    append deck [kit::header [dict create name tt process tt vdd 3.3 temp $temp]]
    append deck "XQ1 0 0 E1 sky130_fd_pr__pnp_05v5_W3p40L3p40\n"
    for {set unit 1} {$unit <= 8} {incr unit} {
        append deck "XQ2_$unit 0 0 E2 sky130_fd_pr__pnp_05v5_W3p40L3p40\n"
    }
    append deck "R1 A E2 [expr {$r1 * 1e3}]\nR2A E1 0 [expr {$r2 * 1e3}]\nR2B A 0 [expr {$r2 * 1e3}]\n"
    append deck "EAMP OUT 0 E1 A 1e5\nG1 0 E1 OUT 0 1e-5\nG2 0 A OUT 0 1e-5\n"
    append deck ".nodeset v(out)=2 v(e1)=$vbe v(a)=$vbe v(e2)=[expr {$vbe - $dvbe}]\n"
    append deck ".control\nset num_threads=1\nop\nlet iref_ua = v(OUT) * 10\nprint iref_ua\n.endc\n.end\n"
    set figures [spice::run [file join $::work core_$temp] $deck {0 3.3}]
    dict get $figures iref_ua
}

test bgr-ideal-core "the ideal core at tt gives the record's bow at -40 and 125 C and the target at 27 C" -body {
    set text [read_text $record]
    set core [core_line $text]
    set budget [budget_line $text tt]
    set model [bgr::resistor_model [spice::corner $limits tt]]
    set result {}
    foreach {temp key} {27 "" -40 bow_m40 125 bow_125} {
        set k [bgr::ratio $model $temp]
        set iref [ideal_core $temp [expr {[dict get $core r1_kohm] * $k}] [expr {[dict get $core r2_kohm] * $k}] \
            [dict get $core diode_ua]]
        set simulated [expr {100.0 * ($iref / [dict get $core target_ua] - 1)}]
        set sized [expr {$key eq "" ? 0.0 : [dict get $budget $key]}]
        puts [format "    tt at %4s C: ideal core %.4f uA (%+.3f%%), sizer %+.3f%%" $temp $iref $simulated $sized]
        lappend result [expr {abs($simulated - $sized) < 0.05}]
    }
    return $result
} -result {1 1 1}
