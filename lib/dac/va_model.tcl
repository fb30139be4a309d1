# Behavioural model of the dac: its parameters from the extracted array, and the card that holds them

source [file join [file dirname [file normalize [info script]]] .. spice.tcl]
source [file join [file dirname [file normalize [info script]]] handcalc.tcl]

namespace eval va_model {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    # OUTP and OUTN are held where the rout bench holds them, which is also near the output
    # common mode of the loads
    variable below_vdd 0.15
    # The output admittance is read at 100 MHz. Below some 10 MHz the bias network adds to the
    # capacitance of the side that carries the units, and settling happens well above that.
    variable frequency 100e6
    variable statics {iref_ua ioutp0_ua ioutn0_ua viref0 ibias0_ua cp0_ff cn0_ff
        ioutp15_ua ioutn15_ua viref15 ibias15_ua cp15_ff cn15_ff}
    variable steps {tau_up_ps tau_down_ps}
    # the card's parameters in the order written
    variable names {vth iref_nom viref iunit ifs_p ifs_n vout gunit cout cpn tau ibias}
}

# the thermometer inputs, code_from before the ramp and code_to after it
proc va_model::drivers {} {
    set text ""
    for {set k 1} {$k <= 15} {incr k} {
        set edge [expr {$k - 0.5}]
        append text "BD$k D$k 0 V = {vddl} * (u({code_from} - $edge) + (u({code_to} - $edge) - u({code_from} - $edge)) * V(RAMP))\n"
    }
    return $text
}

# The circuit that every characterisation deck shares: the dac with both outputs held by sources.
# The reference has a supply of its own, so AVDD carries the bias alone.
proc va_model::circuit {header includes} {
    variable below_vdd
    set text "* va-model: the dac with OUTP and OUTN held at vdd - $below_vdd V\n"
    append text $header $includes
    append text "
VAVDD AVDD 0 {vdd}
VVDDL VDDL 0 {vddl}
VREFSUPPLY REFSUPPLY 0 {vdd}
IREF REFSUPPLY IREF {iunit}

.param code_from=0 code_to=0
VRAMP RAMP 0 PWL(0 0 0.5n 0 0.6n 1)
[drivers]
.param vout={vdd - $below_vdd}
VOUTP OUTP 0 {vout} AC 1
VOUTN OUTN 0 {vout}

XDUT D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 OUTP OUTN IREF AVDD VDDL 0 dac
"
    return $text
}

# Currents, IREF and the output admittance at codes 0 and 15. With OUTP driven and OUTN held,
# OUTN's current gives the capacitance between the outputs, and OUTP's the sum of that and the
# capacitance from OUTP to the rest.
proc va_model::statics_deck {header includes {osdi ""}} {
    variable frequency
    set deck [circuit $header $includes]
    append deck "\n.control\n"
    if {$osdi ne ""} {
        append deck "pre_osdi $osdi\n"
    }
    append deck "set num_threads=1\n"
    foreach code {0 15} {
        append deck "
* code $code
alterparam code_from=$code
alterparam code_to=$code
reset
op
let ioutp${code}_ua = -i(VOUTP) * 1e6
let ioutn${code}_ua = -i(VOUTN) * 1e6
let viref$code = v(IREF)
let ibias${code}_ua = -i(VAVDD) * 1e6
print ioutp${code}_ua ioutn${code}_ua viref$code ibias${code}_ua
ac lin 1 $frequency $frequency
let cp${code}_ff = imag(-i(VOUTP)) / (2 * pi * $frequency) * 1e15
let cn${code}_ff = imag(i(VOUTN)) / (2 * pi * $frequency) * 1e15
print cp${code}_ff cn${code}_ff
"
    }
    append deck "let iref_ua = @iref\[dc\] * 1e6\nprint iref_ua\n.endc\n.end\n"
    return $deck
}

# The full-scale steps of the settle bench on the held outputs. The settling time constant of a
# step is the area between its final value and the normalised differential current, from the
# ramp's 50% point to the end of the window: the mean delay of the response, which equals tau for a
# single pole. Each step ends at the DC current of its ending code.
proc va_model::steps_deck {header includes {osdi ""}} {
    set deck [circuit $header $includes]
    append deck "\n.control\n"
    if {$osdi ne ""} {
        append deck "pre_osdi $osdi\n"
    }
    append deck {set num_threads=1

* DC differential current at codes 0 and 15
alterparam code_from=0
alterparam code_to=0
reset
op
let level = i(VOUTN) - i(VOUTP)
set level_0 = "$&level"
alterparam code_from=15
alterparam code_to=15
reset
op
let level = i(VOUTN) - i(VOUTP)
set level_15 = "$&level"
}
    foreach {name from to} {up 0 15 down 15 0} {
        append deck "
* code $from to $to
alterparam code_from=$from
alterparam code_to=$to
reset
tran 2p 5n
let unsettled = 1 - (i(VOUTN) - i(VOUTP) - (\$level_$from)) / ((\$level_$to) - (\$level_$from))
let late = vecmax(abs(unsettled) * (time gt 2.5n))
if late > 1 / 30
  echo \"error: va-model: the current of the step from code $from to $to is outside 1/2 LSB in the second half of the window\"
  quit 1
end
let area = integ(unsettled)
let index = vector(length(time))
let edge = maximum((v(RAMP) lt 0.5) * index)
let after = edge + 1
let share = (0.5 - v(RAMP)\[edge\]) / (v(RAMP)\[after\] - v(RAMP)\[edge\])
let middle = area\[edge\] + (area\[after\] - area\[edge\]) * share
let last = length(time) - 1
let tau_${name}_ps = (area\[last\] - middle) * 1e12
print tau_${name}_ps
"
    }
    append deck ".endc\n.end\n"
    return $deck
}

# figures of a run's log, every one of NAMES present and a number
proc va_model::read_log {log names} {
    if {[catch {spice::log_figures $log $names} figures]} {
        if {[string first $log $figures] < 0} {
            set figures "$log: $figures"
        }
        return -code error $figures
    }
    return $figures
}

# The card's parameters from the figures of the statics and steps runs and ROUT_MOHM, the rout
# bench's figure, at CORNER.
proc va_model::parameters {figures rout_mohm corner} {
    variable statics
    variable steps
    variable below_vdd
    foreach name [list {*}$statics {*}$steps] {
        if {![dict exists $figures $name]} {
            return -code error "the characterisation gave no $name"
        }
        set value [dict get $figures $name]
        if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
            return -code error "the characterisation gave $name = '$value', not a number"
        }
    }
    if {![dict exists $corner params vddl]} {
        return -code error "corner [dict get $corner name] sets no vddl, which the logic threshold comes from"
    }
    if {![string is double -strict $rout_mohm] || [regexp -nocase {nan|inf} $rout_mohm] || $rout_mohm <= 0} {
        return -code error "the rout bench gave rout_mohm = '$rout_mohm', not a positive resistance"
    }
    dict with figures {
        set iunit [expr {(($ioutp15_ua - $ioutp0_ua) + ($ioutn0_ua - $ioutn15_ua)) / 30.0}]
        set tau [expr {($tau_up_ps + $tau_down_ps) / 2.0}]
        set cpn [expr {($cn0_ff + $cn15_ff) / 2.0}]
        set cout [expr {($cp0_ff + $cp15_ff) / 2.0 - $cpn}]
        set result [dict create \
            vth [expr {[dict get $corner params vddl] / 2.0}] \
            iref_nom [expr {$iref_ua * 1e-6}] \
            viref [expr {($viref0 + $viref15) / 2.0}] \
            iunit [expr {$iunit * 1e-6}] \
            ifs_p [expr {$ioutp15_ua * 1e-6}] \
            ifs_n [expr {$ioutn0_ua * 1e-6}] \
            vout [expr {[dict get $corner vdd] - $below_vdd}] \
            gunit [expr {1e-6 / $rout_mohm}] \
            cout [expr {$cout * 1e-15}] \
            cpn [expr {$cpn * 1e-15}] \
            tau [expr {$tau * 1e-12}] \
            ibias [expr {($ibias0_ua + $ibias15_ua) / 2.0 * 1e-6}]]
        if {$tau_up_ps <= 0 || $tau_down_ps <= 0} {
            return -code error "the settling time constant is $tau_up_ps ps up and $tau_down_ps ps down, and both must be positive"
        }
    }
    foreach name {iunit ifs_p ifs_n viref} {
        if {[dict get $result $name] <= 0} {
            return -code error "$name comes out at [dict get $result $name], not positive"
        }
    }
    foreach name {cout cpn ibias} {
        if {[dict get $result $name] < 0} {
            return -code error "$name comes out at [dict get $result $name], which is negative"
        }
    }
    return $result
}

proc va_model::say {progress line} {
    if {[llength $progress]} {
        {*}$progress $line
    }
}

# Reads the figures of the runs' LOGS (a dict of statics, steps and rout) and writes the card of
# CORNER to OUT. A missing or garbled figure, or one out of its range, fails before OUT is touched.
proc va_model::write_parameters {logs corner netlist command out} {
    variable statics
    variable steps
    set figures [read_log [dict get $logs statics] $statics]
    set figures [dict merge $figures [read_log [dict get $logs steps] $steps]]
    set rout [dict get [read_log [dict get $logs rout] rout_mohm] rout_mohm]
    set parameters [parameters $figures $rout $corner]
    write [card $parameters $corner $netlist $command] $out
    return $parameters
}

# The card's text: the .model of the corner and the wrapper subcircuit dac with the ports of the
# schematic. COMMAND is the command line that wrote it.
proc va_model::card {parameters corner netlist command} {
    variable names
    set name [dict get $corner name]
    set text "* dac_va at $name, generated by $command from [spice::relative $netlist]; do not edit\n"
    append text "* load the model with pre_osdi in the deck's .control section, then include this file\n\n"
    append text ".model dac_va_$name dac_va\n"
    foreach key $names {
        append text [format "+ %s=%.6g\n" $key [dict get $parameters $key]]
    }
    append text "\n.subckt dac D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 OUTP OUTN IREF AVDD VDDL VSS\n"
    append text "NDAC D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 OUTP OUTN IREF AVDD VDDL VSS dac_va_$name\n"
    append text ".ends dac\n"
    return $text
}

# Writes TEXT to OUT through a temporary file beside it, so a failed run leaves OUT as it was.
proc va_model::write {text out} {
    file mkdir [file dirname $out]
    set part $out.part
    set channel [open $part w]
    puts -nonewline $channel $text
    close $channel
    file rename -force $part $out
    return $out
}

# Compiles VA into OSDI with OpenVAF. The library is written beside OSDI and renamed, so a failed
# compile leaves none behind.
proc va_model::compile {va osdi} {
    if {![file readable $va]} {
        return -code error "Verilog-A file $va cannot be read"
    }
    if {[auto_execok openvaf] eq ""} {
        return -code error "openvaf is not on the PATH, so $va cannot be compiled"
    }
    file mkdir [file dirname $osdi]
    file delete $osdi $osdi.part
    if {[catch {exec openvaf $va -o $osdi.part 2>@1} output]} {
        # OpenVAF colours its messages
        regsub -all {\x1b\[[0-9;]*m} $output {} output
        regsub {\nchild process exited abnormally$} $output {} output
        file delete $osdi.part
        if {[regexp {(?n)^error: (.*)$\n\s*--> (\S+)} $output -> reason place]} {
            return -code error "openvaf could not compile $va: $reason at $place"
        }
        return -code error "openvaf could not compile $va: [string trim $output]"
    }
    if {![file exists $osdi.part]} {
        return -code error "openvaf wrote no library for $va"
    }
    file rename -force $osdi.part $osdi
    return $osdi
}

# The statics run of the model with CARD against the extracted FIGURES: the four output currents
# within 0.1% of the larger full-scale current.
proc va_model::check_card {card osdi corner work figures} {
    if {![dict exists $figures iref_ua]} {
        return -code error "the characterisation gave no iref_ua to run the model at"
    }
    set includes ".include [file normalize $card]\n.param iunit=[format %.10g [expr {[dict get $figures iref_ua] * 1e-6}]]\n"
    set model [spice::run [file join $work model] \
        [statics_deck [spice::header $corner] $includes [file normalize $osdi]] [rails::of $corner]]
    set scale [expr {max([dict get $figures ioutp15_ua], [dict get $figures ioutn0_ua])}]
    foreach name {ioutp0_ua ioutn0_ua ioutp15_ua ioutn15_ua} {
        if {![dict exists $model $name]} {
            return -code error "the model's statics run printed no $name"
        }
        set difference [expr {[dict get $model $name] - [dict get $figures $name]}]
        if {abs($difference) > 1e-3 * $scale} {
            return -code error [format "the model gives %s = %.4f against %.4f on the extracted dac" \
                $name [dict get $model $name] [dict get $figures $name]]
        }
    }
}

# The whole command: characterises NETLIST at CORNER of LIMITS with the nodeset of SPICEDIR, writes
# the card to OUT once the model has loaded it, and returns the parameters.
proc va_model::run {limits corner_name netlist spicedir out work command {progress {}}} {
    variable root
    variable statics
    if {![file readable $netlist]} {
        return -code error "extracted netlist $netlist cannot be read (signoff extract signoff/dac.toml dac writes it)"
    }
    set corner [spice::corner $limits $corner_name]
    set header [spice::header $corner]
    set includes ".include [file normalize $netlist]\n[handcalc::includes $spicedir]"
    set rails [rails::of $corner]
    set work [file normalize $work]

    # extracted dac
    say $progress "va-model: currents and output capacitance at codes 0 and 15 ($corner_name)"
    spice::run [file join $work statics] [statics_deck $header $includes] $rails
    say $progress "va-model: full-scale steps on the held outputs, half a minute or more"
    spice::run [file join $work steps] [steps_deck $header $includes] $rails
    say $progress "va-model: rout bench"
    lassign [spice::split_bench [file join $root benches rout.sp]] circuit commands
    spice::run [file join $work rout] "[spice::bench_deck $circuit $header $includes]\n.control\n$commands\n.endc\n.end\n" $rails

    set logs [dict create statics [file join $work statics run.log] steps [file join $work steps run.log] \
        rout [file join $work rout run.log]]
    set trial [file join $work dac_va.spice]
    set parameters [write_parameters $logs $corner $netlist $command $trial]

    # the card, loaded by the model before it replaces OUT
    say $progress "va-model: compiling views/dac.va and checking the card on it"
    set osdi [compile [file join $root views dac.va] [file join $work dac.osdi]]
    check_card $trial $osdi $corner $work [read_log [dict get $logs statics] $statics]
    file mkdir [file dirname $out]
    file copy -force $trial $out.part
    file rename -force $out.part $out
    return $parameters
}
