# The Verilog-A model of the dac with its committed card, against the extracted array at tt
# needs: extracted

source [file join $::root lib dac va_model.tcl]
source [file join $::root tests extracted.tcl]
source [file join $::root tests command.tcl]

set limits [file join $::root signoff dac.limits.toml]
set cases [file join $::root tests cases views]
set card [file join $::root views dac_va.spice]
set work [makeDirectory verilog_a_work]
set corner [spice::corner $limits tt]
set codes {}
for {set code 0} {$code < 16} {incr code} {
    lappend codes $code
}

# Compiled here, because the tests run before make builds the views. A failed compile fails every
# test that runs the model, through model_osdi.
set compiled [catch {va_model::compile [file join $::root views dac.va] [file join $work dac.osdi]} osdi]

proc model_osdi {} {
    if {$::compiled} {
        error $::osdi
    }
    return $::osdi
}

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Runs BENCH (a file of benches/) at tt with INCLUDES after its header, and with the model loaded
# when OSDI is given. The benches hold their own operating points to the rails, so a log without
# the guard's verdict fails. Returns the log.
proc bench_run {name bench includes {osdi ""}} {
    lassign [spice::split_bench [file join $::root benches $bench]] circuit commands
    set deck [spice::bench_deck $circuit [spice::header $::corner] $includes]
    append deck "\n.control\n"
    if {$osdi ne ""} {
        append deck "pre_osdi $osdi\n"
    }
    append deck "$commands\n.endc\n.end\n"
    set dir [file join $::work $name]
    spice::run $dir $deck
    set log [file join $dir run.log]
    if {![regexp -line {^rails guard: inside:} [read_text $log]]} {
        error "$log holds no verdict of the rails guard"
    }
    return $log
}

# the extracted array, with the nodeset that sign-off includes
proc extracted_includes {} {
    set views [suite_views c]
    return ".include [file normalize [dict get $views c]]\n[handcalc::includes [dict get $views spice]]"
}

# The committed card in place of the array, with the same nodeset. ngspice warns about and
# ignores its two bias nodes, which the model lacks.
proc model_includes {} {
    return ".include $::card\n[handcalc::includes [dict get [suite_views c] spice]]"
}

proc static_levels {log} {
    set figures [spice::log_figures $log [lmap code $::codes {string cat level $code _ua}]]
    lmap code $::codes {dict get $figures level${code}_ua}
}

# a copy of the committed card with its parameter NAME at VALUE
proc card_with {name value} {
    set text [read_text $::card]
    if {![regsub -line "^\\+ $name=\\S+$" $text "+ $name=$value" text]} {
        error "the card sets no $name"
    }
    makeFile $text card_$name.spice $::work
}

proc model_run {kind name card} {
    set deck [va_model::${kind}_deck [spice::header $::corner] ".include $card\n[conditions::params [conditions::read]]" [model_osdi]]
    spice::run [file join $::work $name] $deck [rails::of $::corner]
}

proc card_value {name} {
    lindex [regexp -inline -line "^\\+ $name=(\\S+)$" [read_text $::card]] 1
}

# The worst difference of the model's 16 levels from the extracted ones in % of full scale, the
# extracted level at code 15, with its code, and whether it lies within LIMIT_PCT.
proc level_difference {model extracted limit_pct} {
    foreach levels [list $model $extracted] {
        if {[llength $levels] != 16} {
            return -code error "[llength $levels] levels, not 16"
        }
    }
    set full [expr {abs([lindex $extracted 15])}]
    if {$full == 0} {
        return -code error "the extracted full scale is zero"
    }
    set worst -1
    set worst_code 0
    foreach a $model b $extracted code $::codes {
        set difference [expr {100.0 * abs($a - $b) / $full}]
        if {$difference > $worst} {
            set worst $difference
            set worst_code $code
        }
    }
    dict create worst_pct $worst code $worst_code within [expr {$worst <= $limit_pct}]
}

# the model's settling time against the extracted one, within LIMIT_PCT of it
proc settle_within {model extracted limit_pct} {
    if {$extracted <= 0} {
        return -code error "the extracted settling time is $extracted ns, not positive"
    }
    expr {abs($model / $extracted - 1) <= $limit_pct / 100.0}
}

# the compile

test va-compiles "views/dac.va compiles with OpenVAF" -body {
    file size [model_osdi]
} -match regexp -result {^[1-9][0-9]*$}

test va-compile-syntax-error "a copy with a missing semicolon fails with OpenVAF's reason and place" -body {
    va_model::compile [file join $cases va_model_syntax_error.va] [file join $work broken.osdi]
} -returnCodes error -match glob -result {openvaf could not compile *va_model_syntax_error.va: unexpected token identifier; expected ';' at *va_model_syntax_error.va:69:9}

test va-compile-leaves-nothing "a failed compile leaves no library" -body {
    catch {va_model::compile [file join $cases va_model_syntax_error.va] [file join $work broken.osdi]}
    list [file exists [file join $work broken.osdi]] [file exists [file join $work broken.osdi.part]]
} -result {0 0}

test va-compile-missing-file "a missing Verilog-A file fails" -body {
    va_model::compile [file join $cases va_model_no_such.va] [file join $work missing.osdi]
} -returnCodes error -match glob -result {Verilog-A file *va_model_no_such.va cannot be read}

test va-compile-no-openvaf "no openvaf on the PATH fails" -setup {
    set path $::env(PATH)
    set ::env(PATH) $work
    array unset ::auto_execs
} -body {
    va_model::compile [file join $::root views dac.va] [file join $work nothing.osdi]
} -cleanup {
    set ::env(PATH) $path
    array unset ::auto_execs
} -returnCodes error -result "openvaf is not on the PATH, so [file join $::root views dac.va] cannot be compiled"

# the committed card

test va-card-generated "the card names its generator, its netlist and corner" -body {
    lindex [split [read_text $card] \n] 0
} -result {* dac_va at tt, generated by tclsh bin/nascent-sizer va-model --corner tt from build/extracted/dac.spice; do not edit}

test va-card-ports "the wrapper has the schematic's ports in its order" -body {
    set schematic [read_text [file join [dict get [suite_views c] spice] dac.spice]]
    regexp -line {^\.subckt dac (.*)$} $schematic -> ports
    regexp -line {^\.subckt dac (.*)$} [read_text $card] -> wrapped
    regexp -line {^NDAC (.*) dac_va_tt$} [read_text $card] -> instance
    list [expr {$wrapped eq $ports}] [expr {$instance eq $ports}] [llength $ports]
} -result {1 1 21}

test va-card-parameters "the card sets every parameter once, each a number" -body {
    set text [read_text $card]
    lmap name $va_model::names {
        set found [regexp -all -line "^\\+ $name=(\\S+)$" $text -> value]
        expr {$found == 1 && [string is double -strict $value] ? "ok" : "$name: $found"}
    }
} -result [lrepeat 12 ok]

# the model against the extracted array: the static and settle benches once each

test va-static-levels "the model's 16 levels within 0.5% of full scale of the extracted ones" -body {
    set extracted [static_levels [bench_run extracted_static static.sp [extracted_includes]]]
    set model [static_levels [bench_run model_static static.sp [model_includes] [model_osdi]]]
    set result [level_difference $model $extracted 0.5]
    puts [format "    worst level difference %.4f%% of full scale (%.3f uA) at code %d" \
        [dict get $result worst_pct] [expr {abs([lindex $extracted 15])}] [dict get $result code]]
    dict get $result within
} -result 1

test va-nodeset-accepted "ngspice ignores the nodeset's two bias nodes on the model, with a warning each" -body {
    set text [read_text [file join $work model_static run.log]]
    list [regexp -all -line {^Warning : Nodeset on non-existent node - xdut\.v(drv|casc), ignored$} $text] \
        [string match "*Nodeset on non-existent node - iref*" $text]
} -result {2 0}

test va-settle "the model's settling time within 20% of the extracted one, up and down" -body {
    set names {settle_up_ns settle_down_ns}
    set extracted [spice::log_figures [bench_run extracted_settle settle.sp [extracted_includes]] $names]
    set model [spice::log_figures [bench_run model_settle settle.sp [model_includes] [model_osdi]] $names]
    foreach name $names {
        puts [format "    %s %.4f on the model, %.4f on the extracted dac (%+.1f%%)" $name [dict get $model $name] \
            [dict get $extracted $name] [expr {100 * ([dict get $model $name] / [dict get $extracted $name] - 1)}]]
    }
    lmap name $names {settle_within [dict get $model $name] [dict get $extracted $name] 20}
} -result {1 1}

# the two comparisons at their limits

proc ideal_levels {} {
    lmap code $::codes {expr {-300.0 + 40.0 * $code}}
}

test va-levels-just-inside "a level 0.49% of full scale off passes" -body {
    set model [lreplace [ideal_levels] 7 7 [expr {-20.0 + 0.0049 * 300}]]
    set result [level_difference $model [ideal_levels] 0.5]
    list [dict get $result within] [dict get $result code]
} -result {1 7}

test va-levels-just-past "a level 0.51% of full scale off fails, low or high" -body {
    set high [level_difference [lreplace [ideal_levels] 7 7 [expr {-20.0 + 0.0051 * 300}]] [ideal_levels] 0.5]
    set low [level_difference [lreplace [ideal_levels] 0 0 [expr {-300.0 - 0.0051 * 300}]] [ideal_levels] 0.5]
    list [dict get $high within] [dict get $high code] [dict get $low within] [dict get $low code]
} -result {0 7 0 0}

test va-levels-short "15 levels fail the comparison" -body {
    level_difference [lrange [ideal_levels] 0 14] [ideal_levels] 0.5
} -returnCodes error -result {15 levels, not 16}

test va-static-log-garbled "a level that is not a number fails the reader" -body {
    set file [makeFile "level0_ua = -301.6\nlevel1_ua = -26l.4\n" static_garbled.txt $work]
    static_levels $file
} -returnCodes error -match glob -result {*printed level1_ua = '-26l.4', not a number}

test va-static-log-short "a log without a level fails the reader" -body {
    set text [join [lmap code [lrange $codes 0 14] {string cat level $code "_ua = 1.0"}] \n]
    static_levels [makeFile $text static_short.txt $work]
} -returnCodes error -match glob -result {*printed no level15_ua}

test va-settle-limits "settling times 19.9% off pass and 20.1% off fail, either way" -body {
    list [settle_within 1.199 1.0 20] [settle_within 0.801 1.0 20] \
        [settle_within 1.201 1.0 20] [settle_within 0.799 1.0 20]
} -result {1 1 0 0}

test va-settle-not-positive "an extracted settling time of zero fails the comparison" -body {
    settle_within 1.0 0 20
} -returnCodes error -result {the extracted settling time is 0 ns, not positive}

# the model on its own: the reference, the bias and the output resistance

# At half the current OUTP sits 0.15 V higher, which the unit conductance turns into 0.02% of the
# full scale, so the ratio is held to 0.1%.
test va-reference-scales "half the reference current halves the full scale and IREF's voltage" -body {
    set base [bench_run model_fullscale fullscale.sp [model_includes] [model_osdi]]
    lassign [spice::split_bench [file join $::root benches fullscale.sp]] circuit commands
    set count [llength [lsearch -all -exact $circuit "IREF AVDD IREF {iunit}"]]
    set circuit [lmap line $circuit {expr {$line eq "IREF AVDD IREF {iunit}" ? "IREF AVDD IREF {iunit / 2}" : $line}}]
    set deck [spice::bench_deck $circuit [spice::header $corner] [model_includes]]
    append deck "\n.control\npre_osdi [model_osdi]\n$commands\nprint v(IREF)\n.endc\n.end\n"
    spice::run [file join $work model_half] $deck [rails::of $corner]
    set half [spice::log_figures [file join $work model_half run.log] {ifs_ua v(iref)}]
    set full [dict get [spice::log_figures $base ifs_ua] ifs_ua]
    set viref [card_value viref]
    list $count [expr {abs([dict get $half ifs_ua] / $full - 0.5) < 1e-3}] \
        [expr {abs([dict get $half v(iref)] / $viref - 0.5) < 1e-4}]
} -result {1 1 1}

test va-bias-current "the supply bench on the model gives the card's bias current" -body {
    set figures [spice::log_figures [bench_run model_supply supply.sp [model_includes] [model_osdi]] ibias_ma]
    expr {abs([dict get $figures ibias_ma] * 1e-3 / [card_value ibias] - 1) < 1e-4}
} -result 1

# With one unit on, OUTP carries one unit's conductance.
test va-rout "the rout bench on the model gives the card's resistance per unit" -body {
    set figures [spice::log_figures [bench_run model_rout rout.sp [model_includes] [model_osdi]] rout_mohm]
    expr {abs([dict get $figures rout_mohm] * 1e6 * [card_value gunit] - 1) < 1e-3}
} -result 1

# the characterisation's own decks on the model, whose figures the card sets

test va-statics-on-model "the statics deck reads the card's currents and capacitances back from the model" -body {
    set figures [model_run statics model_statics_deck $card]
    set iunit [card_value iunit]
    set expected [dict create \
        ioutp15_ua [expr {[card_value ifs_p] * 1e6}] \
        ioutn0_ua [expr {[card_value ifs_n] * 1e6}] \
        ioutp0_ua [expr {([card_value ifs_p] - 15 * $iunit) * 1e6}] \
        viref0 [card_value viref] \
        ibias0_ua [expr {[card_value ibias] * 1e6}] \
        cp0_ff [expr {([card_value cout] + [card_value cpn]) * 1e15}] \
        cn15_ff [expr {[card_value cpn] * 1e15}]]
    dict map {name value} $expected {
        expr {abs([dict get $figures $name] / $value - 1) < 1e-4}
    }
} -result {ioutp15_ua 1 ioutn0_ua 1 ioutp0_ua 1 viref0 1 ibias0_ua 1 cp0_ff 1 cn15_ff 1}

# The input switch crosses at the ramp's 50% point, so the model's pole reads back as it is set.
test va-steps-on-model "the steps deck reads the card's time constant back from the model" -body {
    set figures [model_run steps model_steps_deck $card]
    set tau [expr {[card_value tau] * 1e12}]
    list [expr {abs([dict get $figures tau_up_ps] / $tau - 1) < 0.01}] \
        [expr {abs([dict get $figures tau_down_ps] / $tau - 1) < 0.01}]
} -result {1 1}

# A pole of 0.5733 ns is exactly 1/2 LSB off, 1/30 of the step, 2.5 ns into the window.
test va-steps-late-inside "a pole of 0.56 ns settles inside the steps deck's window" -body {
    set figures [model_run steps model_steps_056 [card_with tau 0.56e-9]]
    expr {abs([dict get $figures tau_up_ps] / 560 - 1) < 0.01}
} -result 1

test va-steps-late-past "a pole of 0.59 ns stops the steps deck, which says why" -body {
    set code [catch {model_run steps model_steps_059 [card_with tau 0.59e-9]}]
    list $code [string match "*error: va-model: the current of the step from code 0 to 15 is outside 1/2 LSB in the second half of the window*" \
        [read_text [file join $work model_steps_059 run.log]]]
} -result {1 1}

proc case_statics {} {
    va_model::read_log [file join $::cases va_model_statics.txt] $va_model::statics
}

test va-check-card-inside "a card 0.09% off the extracted full scale passes the command's check" -body {
    set card_off [card_with ifs_n [expr {[card_value ifs_n] * 1.0009}]]
    va_model::check_card $card_off [model_osdi] $corner [file join $work check_inside] [case_statics]
} -result {}

test va-check-card-past "a card 0.11% off the extracted full scale fails the command's check" -body {
    set card_off [card_with ifs_n [expr {[card_value ifs_n] * 1.0011}]]
    va_model::check_card $card_off [model_osdi] $corner [file join $work check_past] [case_statics]
} -returnCodes error -match glob -result {the model gives ioutn0_ua = 310.35?? against 310.0142 on the extracted dac}

# the parameter writer

proc case_logs {args} {
    set logs [dict create statics va_model_statics.txt steps va_model_steps.txt rout va_model_rout.txt]
    foreach {key file} $args {
        dict set logs $key $file
    }
    dict map {key file} $logs {file join $::cases $file}
}

proc write_case {out args} {
    va_model::write_parameters [case_logs {*}$args] $::corner [file join $::root build extracted dac.spice] \
        "tclsh bin/nascent-sizer va-model --corner tt" $out
}

test va-writer-reads "whole logs give the card's figures" -body {
    set parameters [write_case [file join $work card_whole.spice]]
    list [format %.4g [dict get $parameters iunit]] [format %.4g [dict get $parameters tau]] \
        [format %.4g [dict get $parameters cout]] [format %.4g [dict get $parameters gunit]] \
        [lindex [split [read_text [file join $work card_whole.spice]] \n] 0]
} -result {2.012e-05 3.059e-10 7.951e-14 5.067e-08 {* dac_va at tt, generated by tclsh bin/nascent-sizer va-model --corner tt from build/extracted/dac.spice; do not edit}}

test va-writer-missing "a missing figure fails and leaves the card as it was" -body {
    set out [makeFile "earlier card" card_missing.spice $work]
    set code [catch {write_case $out steps va_model_steps_missing.txt} message]
    list $code $message [read_text $out]
} -match glob -result {1 {*va_model_steps_missing.txt printed no tau_down_ps} {earlier card*}}

test va-writer-garbled "a garbled figure fails and leaves the card as it was" -body {
    set out [makeFile "earlier card" card_garbled.spice $work]
    set code [catch {write_case $out statics va_model_statics_garbled.txt} message]
    list $code $message [read_text $out]
} -match glob -result {1 {*va_model_statics_garbled.txt: ngspice printed cp15_ff = '1.16o800e+02', not a number} {earlier card*}}

test va-writer-tau-zero "a time constant of zero fails and leaves the card as it was" -body {
    set out [makeFile "earlier card" card_tau.spice $work]
    set code [catch {write_case $out steps va_model_steps_tau_zero.txt} message]
    list $code $message [read_text $out]
} -match glob -result {1 {the settling time constant is 0.000000e+00 ps up and 2.940176e+02 ps down, and both must be positive} {earlier card*}}

test va-writer-tau-small "a time constant of 1 fs is written" -body {
    set out [file join $work card_small.spice]
    write_case $out steps va_model_steps_tau_small.txt
    regexp -inline -line {^\+ tau=\S+$} [read_text $out]
} -result {{+ tau=1.47009e-10}}

test va-writer-rout "a rout of zero fails" -body {
    set logs [case_logs]
    set figures [va_model::read_log [dict get $logs statics] $va_model::statics]
    va_model::parameters [dict merge $figures [va_model::read_log [dict get $logs steps] $va_model::steps]] 0 $corner
} -returnCodes error -result {the rout bench gave rout_mohm = '0', not a positive resistance}

# the command

test va-command-no-netlist "a missing netlist stops the command with the path and where it comes from" -body {
    set out [file join $work command_card.spice]
    lassign [run_command va-model --netlist [file join $work no_such.spice] --out $out --work [file join $work command]] code output
    list $code $output [file exists $out]
} -result [list 1 "nascent-sizer: extracted netlist [file join $work no_such.spice] cannot be read (signoff extract signoff/dac.toml dac writes it)" 0]

test va-command-help "the command has a help text" -body {
    lassign [run_command va-model --help] code output
    list $code [string match "usage: nascent-sizer va-model *" $output]
} -result {0 1}

cleanupTests
