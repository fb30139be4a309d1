# VBN's kick: the formula, the judgement, the measurement and a transient that checks them

source [file join $::root lib dac decoupling.tcl]

set limits [file join $::root signoff dac.limits.toml]
set command [file join $::root bin nascent-sizer]
set work [makeDirectory decoupling_work]
set spicedir [file join $work spice]
exec tclsh $command netlist --out $spicedir

proc case {name} {
    file join $::root tests cases $name
}

proc near {value expected {relative 1e-9}} {
    expr {abs($value - $expected) <= $relative * abs($expected)}
}

# runs the command and returns its exit code and the first line of what it printed on stderr
proc decoupling_fails {args} {
    set code [catch {exec tclsh $::command decoupling {*}$args 2>@1} output]
    list $code [lindex [lsearch -all -inline -not -glob [split $output \n] "decoupling: *"] 0]
}

# formula

test kick-step "the kick at the instant of the step" -body {
    near [decoupling::kick 15 5 2 5e-15 10e3 5e-12 0] 0.075
} -result 1

test kick-one-tau "the kick one time constant later is 1/e of it" -body {
    near [decoupling::kick 15 5 2 5e-15 10e3 5e-12 50e-9] 0.027590958 1e-8
} -result 1

# 7.5 x 4 x 1.8 x 10 fF / 2 pF = 0.27, and exp(-2.5 / 24) = 0.901075
test kick-hand "the kick at 2.5 ns against a hand figure" -body {
    near [decoupling::kick 15 4 1.8 10e-15 12e3 2e-12 2.5e-9] 0.243290 1e-5
} -result 1

test kick-not-number "a gm/I that is not a number fails" -body {
    decoupling::kick 15 high 2 5e-15 10e3 5e-12 0
} -returnCodes error -result {gm/I 'high' is not a number}

test kick-zero-total "no capacitance at VBN fails" -body {
    decoupling::kick 15 5 2 5e-15 10e3 0 0
} -returnCodes error -result {capacitance 0 is not positive}

test kick-negative-time "a time before the step fails" -body {
    decoupling::kick 15 5 2 5e-15 10e3 5e-12 -1e-9
} -returnCodes error -result {time -1e-9 is negative}

# least decap

# with 5 pF in all the kick at 2.5 ns is 0.075 exp(-0.05), so 1 pF of other capacitance needs 4 pF more
test least-hand "the least decap for a kick taken at a known total" -body {
    set target [decoupling::kick 15 5 2 5e-15 10e3 5e-12 2.5e-9]
    near [decoupling::least_capacitance 15 5 2 5e-15 10e3 1e-12 2.5e-9 $target] 4e-12 1e-6
} -result 1

test least-none "no decap when the kick is under the target already" -body {
    decoupling::least_capacitance 15 5 2 5e-15 10e3 5e-12 2.5e-9 0.1
} -result 0.0

# Below t / R = 0.25 pF more capacitance raises the kick, so the answer lies beyond that peak.
test least-below-peak "from under the kick's peak the least decap lands above it" -body {
    set least [decoupling::least_capacitance 15 5 2 5e-15 10e3 0.1e-12 2.5e-9 0.3]
    set total [expr {0.1e-12 + $least}]
    list [expr {$total > 0.25e-12}] [near [decoupling::kick 15 5 2 5e-15 10e3 $total 2.5e-9] 0.3 1e-6]
} -result {1 1}

test least-bad-target "a target that is not positive fails" -body {
    decoupling::least_capacitance 15 5 2 5e-15 10e3 1e-12 2.5e-9 0
} -returnCodes error -result {target 0 is not positive}

# judgement

test judge-inside "a kick just under the margin passes" -body {
    decoupling::judge {{corner tt kick 0.0999}} 0.1
} -result {}

test judge-past "a kick just past the margin fails" -body {
    decoupling::judge {{corner tt kick 0.1001}} 0.1
} -result {{corner tt: kick 0.1001 LSB reaches the margin of 0.1 LSB}}

test judge-at "a kick at the margin fails" -body {
    llength [decoupling::judge {{corner tt kick 0.1}} 0.1]
} -result 1

test worst-either-order "the greatest kick is the worst, in either order" -body {
    set rows {{corner tt kick 0.061} {corner ff_cold kick 0.082} {corner ss_hot kick 0.043}}
    list [dict get [decoupling::worst $rows] corner] [dict get [decoupling::worst [lreverse $rows]] corner]
} -result {ff_cold ff_cold}

test worst-none "no corners fail" -body {
    decoupling::worst {}
} -returnCodes error -result {no corners to judge}

# the admittance's plateau

test plateau-inside "readings 4.9% from the middle one give the middle one" -body {
    decoupling::plateau {5e6 1.049e-4 4.0e-12 10e6 1e-4 4.196e-12 20e6 0.951e-4 4.4e-12}
} -result {1e-4 4.196e-12}

test plateau-past-conductance "a conductance 5.1% away at the lower frequency fails" -body {
    decoupling::plateau {5e6 1.051e-4 4.2e-12 10e6 1e-4 4.2e-12 20e6 1e-4 4.2e-12}
} -returnCodes error -result {VBN's conductance moves 5.1% from 1e+07 to 5e+06 Hz, more than 5%, so the admittance is not one R and one C there}

test plateau-past-capacitance "a capacitance 5.1% away at the upper frequency fails" -body {
    decoupling::plateau {5e6 1e-4 4e-12 10e6 1e-4 4e-12 20e6 1e-4 4.204e-12}
} -returnCodes error -result {VBN's capacitance moves 5.1% from 1e+07 to 2e+07 Hz, more than 5%, so the admittance is not one R and one C there}

test plateau-negative "a negative capacitance fails" -body {
    decoupling::plateau {5e6 1e-4 4e-12 10e6 1e-4 -4e-12 20e6 1e-4 4e-12}
} -returnCodes error -result {VBN's capacitance at 1e+07 Hz is '-4e-12', not a positive number}

test plateau-short "two readings fail" -body {
    decoupling::plateau {5e6 1e-4 4e-12 10e6 1e-4 4e-12}
} -returnCodes error -result {the admittance needs three readings, not 2}

test area-inside "a schematic decap 0.075% off the record's passes" -body {
    decoupling::same_area 400.3 400
} -result {}

test area-past "a schematic decap 0.125% off the record's fails" -body {
    decoupling::same_area 400.5 400
} -returnCodes error -match glob -result {the schematic's MC4 has 400.500 um2 of gate, the record's vbn_cap 400.000 um2*}

# inputs

test settle-time "the settling row's max" -body {
    decoupling::settle_time $limits
} -result 2.5e-9

test settle-time-missing "a limits file without the settling row fails" -body {
    decoupling::settle_time [case oxide_limits_without_row.toml]
} -returnCodes error -match glob -result {*has no row 'settling'}

test settle-time-garbled "a settling max that is not a number fails" -body {
    decoupling::settle_time [case decoupling_limits_settling_garbled.toml]
} -returnCodes error -match glob -result {*row settling has max 'soon', not a positive number}

test swing-missing "a corner without vddl fails" -body {
    decoupling::swing [lindex [spice::corners [case decoupling_limits_no_vddl.toml]] 0]
} -returnCodes error -result {corner tt has no vddl parameter}

test margins-kick-half "a kick margin of 1/2 LSB fails" -body {
    design::read [case margins_kick_half_lsb.tcl]
} -returnCodes error -match glob -result {*vbn_kick_lsb must lie below the settling band's 1/2 LSB, not '0.5'}

test margins-kick-under-half "a kick margin just under 1/2 LSB reads" -body {
    dict get [design::read [case margins_kick_below_half_lsb.tcl]] vbn_kick_lsb
} -result 0.499

test margins-coupling-zero "a coupling budget of zero fails" -body {
    design::read [case margins_coupling_zero.tcl]
} -returnCodes error -match glob -result {*'vbn_coupling_ff' has '0', which is not a positive number}

test margins-design "the design's margins hold both keys" -body {
    set margins [design::read [file join $::root design margins.tcl]]
    list [dict get $margins vbn_coupling_ff] [dict get $margins vbn_kick_lsb]
} -result {5 0.1}

# the command

test command-help "the command answers --help" -body {
    exec tclsh $command decoupling --help
} -match glob -result {usage: nascent-sizer decoupling*}

test command-unknown-option "an unknown option fails" -body {
    decoupling_fails --corner tt
} -result {1 {nascent-sizer: unknown option '--corner'}}

test command-missing-record "a missing record fails before any run" -body {
    decoupling_fails --record [case no_such_record.tcl] --spice $spicedir --work [file join $work missing_record]
} -result [list 1 "nascent-sizer: sizing record [case no_such_record.tcl]: cannot be read"]

test command-garbled-record "a garbled record fails before any run" -body {
    lassign [decoupling_fails --record [case record_garbled.tcl] --spice $spicedir --work [file join $work garbled_record]] code line
    list $code [string match "nascent-sizer: sizing record [case record_garbled.tcl]*" $line] \
        [file exists [file join $work garbled_record]]
} -result {1 1 0}

test command-missing-schematic "a missing schematic fails" -body {
    lassign [decoupling_fails --spice [file join $work no_spice] --work [file join $work no_spice_run]] code line
    list $code [string match "nascent-sizer: schematic */no_spice/dac_unit.spice is missing*" $line]
} -result {1 1}

test command-dead-ngspice "an ngspice that ends at once fails" -body {
    set path $::env(PATH)
    set ::env(PATH) [case fake_ngspice/dead]:$path
    set result [decoupling_fails --spice $spicedir --work [file join $work dead]]
    set ::env(PATH) $path
    lassign $result code line
    list $code [string match "nascent-sizer: ngspice failed in */dead/tt: *" $line]
} -result {1 1}

test command-quiet-ngspice "an ngspice that prints no figures fails" -body {
    set path $::env(PATH)
    set ::env(PATH) [case decoupling_fake_ngspice/quiet]:$path
    set result [decoupling_fails --spice $spicedir --work [file join $work quiet]]
    set ::env(PATH) $path
    set result
} -match glob -result {1 {nascent-sizer: raw file */quiet/tt/rails0.raw: was not written, so no operating point can be held to the rails}}

test command-other-record "a record whose decap differs from the schematic's fails" -body {
    decoupling_fails --record [case record_other_sizes.tcl] --limits [case decoupling_limits_ff_cold.toml] \
        --spice $spicedir --work [file join $work other_record]
} -result {1 {nascent-sizer: corner ff_cold: the schematic's MC4 has 400.000 um2 of gate, the record's vbn_cap 342.000 um2 (rebuild the schematic with nascent-sizer netlist)}}

set measured {}

# the schematic's own copy without MC4, which the last tests run as well
set nodecap [file join $work spice_without_mc4]
file mkdir $nodecap
foreach name {dac_unit dac_ref nodeset conditions} {
    file copy -force [file join $spicedir $name.spice] $nodecap
}
set channel [open [file join $spicedir dac.spice] r]
set lines [split [read $channel] \n]
close $channel
set kept [lsearch -all -inline -not -regexp $lines {^XMC4\s}]
set channel [open [file join $nodecap dac.spice] w]
puts -nonewline $channel [join $kept \n]
close $channel

test command-failed-run "a schematic without MC4 stops the run with ngspice's error" -body {
    lassign [decoupling_fails --limits [case decoupling_limits_ff_cold.toml] --spice $nodecap --work [file join $work failed]] code line
    list [expr {[llength $lines] - [llength $kept]}] $code \
        [string match "nascent-sizer: ngspice reported an error in */failed/ff_cold: *xmc4*" $line]
} -result {1 1 1}

test command-passes "the schematic at ff_cold passes with the design's margins" -body {
    set code [catch {exec tclsh $command decoupling --limits [case decoupling_limits_ff_cold.toml] \
        --spice $spicedir --work [file join $work passes] 2>@1} output]
    list $code [lindex [split $output \n] end] [regexp {worst corner ff_cold: kick 0\.0\d+ LSB} $output]
} -result {0 {decoupling: passed} 1}

test command-fails "the same schematic fails a margin of 0.05 LSB" -body {
    set code [catch {exec tclsh $command decoupling --limits [case decoupling_limits_ff_cold.toml] \
        --margins [case margins_kick_tight.tcl] --spice $spicedir --work [file join $work fails] 2>@1} output]
    set lines [lsearch -all -inline -not -exact [split $output \n] "child process exited abnormally"]
    list $code [lindex $lines end] [regexp {decoupling: corner ff_cold: kick 0\.0\d+ LSB reaches the margin of 0.05 LSB} $output]
} -result {1 {decoupling FAILED} 1}

# Second simulation: code 15 held, a bench capacitor from a ramp of vddl into IREF, and the
# differential output read at the settling instant after the ramp's midpoint, in endpoint LSB from
# the levels at codes 0 and 15. The formula takes the corner's measured gm/I, R and C, with the
# bench capacitor added to C.
proc kick_deck {corner cells coupling start t} {
    set vddl [decoupling::swing $corner]
    set deck "* decoupling, VBN kicked through a bench capacitor\n"
    append deck [spice::header $corner] $cells
    append deck [handcalc::bench_circuit [file join $::root benches fullscale.sp]] \n
    append deck "VKICK KICK 0 PWL(0 0 $start 0 [expr {$start + 0.1e-9}] $vddl)\n"
    append deck "CKICK KICK IREF $coupling\n"
    set middle [expr {$start + 0.05e-9}]
    append deck [string map [list @VDDL@ $vddl @BEFORE@ [expr {$start - 0.1e-9}] \
        @AFTER@ [expr {$middle + $t}] @STOP@ [expr {$middle + $t + 0.1e-9}]] {
.control
set num_threads=1
op
let level_15 = v(OUTN) - v(OUTP)
alter VHIGH dc=0
op
let level_0 = v(OUTN) - v(OUTP)
alter VHIGH dc=@VDDL@
tran 5p @STOP@
let difference = v(OUTN) - v(OUTP)
meas tran before find difference at=@BEFORE@
meas tran after find difference at=@AFTER@
let lsb = (op1.level_15 - op2.level_0) / 15
let move_lsb = (after - before) / lsb
print lsb move_lsb
.endc
.end
}]
    return $deck
}

proc second_simulation {name cells with_decap} {
    set corner [spice::corner $::limits ff_cold]
    set t [decoupling::settle_time $::limits]
    set coupling 15e-15
    set measured [decoupling::measure $corner $cells [file join $::work ${name}_ac] $with_decap]
    set figures [spice::run [file join $::work ${name}_tran] [kick_deck $corner $cells $coupling 1e-9 $t] [rails::of $corner]]
    foreach key {lsb move_lsb} {
        if {![dict exists $figures $key]} {
            return -code error "the transient printed no $key"
        }
    }
    set formula [decoupling::kick 15 [dict get $measured gm_id] [decoupling::swing $corner] $coupling \
        [dict get $measured r] [expr {[dict get $measured c] + $coupling}] $t]
    set simulated [dict get $figures move_lsb]
    dict set ::measured $name $measured
    puts [format "    %s at ff_cold: R %.2f kohm, C %.3f pF, gm/I %.3f, LSB %.2f mV, formula %.4f LSB, transient %.4f LSB" \
        $name [expr {[dict get $measured r] / 1e3}] [expr {[dict get $measured c] * 1e12}] [dict get $measured gm_id] \
        [expr {[dict get $figures lsb] * 1e3}] $formula $simulated]
    list [expr {abs($simulated / $formula - 1) < 0.3}] [expr {[dict get $figures lsb] > 0.038 && [dict get $figures lsb] < 0.042}]
}

test second-simulation-with-mc4 "a 15 fF kick at ff_cold moves the output as the formula says, within 30%" -body {
    second_simulation with_mc4 [handcalc::cells $spicedir][conditions::params [conditions::read]] 1
} -result {1 1}

test second-simulation-without-mc4 "the same without MC4, so a missing or doubled decap would show" -body {
    second_simulation without_mc4 [handcalc::cells $nodecap][conditions::params [conditions::read]] 0
} -result {1 1}

# The least decap is figured on top of VBN's capacitance less MC4's own, taken from its gate.
test decap-difference "MC4's gate capacitance is what it adds at VBN, within 5%" -body {
    set added [expr {[dict get $measured with_mc4 c] - [dict get $measured without_mc4 c]}]
    set gate [dict get $measured with_mc4 decap_f]
    puts [format "    MC4 adds %.3f pF at VBN, its gate %.3f pF" [expr {$added * 1e12}] [expr {$gate * 1e12}]]
    expr {abs($added / $gate - 1) < 0.05}
} -result 1

cleanupTests
