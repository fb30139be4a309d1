# Full-scale bench against the hand calculation, and the corner runner

source [file join $::root lib dac handcalc.tcl]

set limits [file join $::root signoff dac.limits.toml]
set work [makeDirectory handcalc_work]
set spicedir [file join $work spice]
exec tclsh [file join $::root bin nascent-sizer] netlist --out $spicedir
set sizing [record::read [file join $::root design sizing.tcl]]

proc corner {name} {
    spice::corner $::limits $name
}

test corners-read "the specification's seven corners" -body {
    lmap corner [spice::corners $limits] {dict get $corner name}
} -result {tt ss_hot ss_cold ff_hot ff_cold sf fs}

test corner-unknown "a corner that the limits file lacks fails" -body {
    spice::corner $limits nokit_corner
} -returnCodes error -match glob -result {*has no corner 'nokit_corner'}

test bench-no-control "a bench without a .control section fails" -body {
    handcalc::bench_circuit [makeFile "* title\nR1 a 0 1k\n.end" no_control.sp]
} -returnCodes error -match glob -result {*has no .control section}

test corners-garbled "a garbled limits file fails with the parser's message" -body {
    spice::corners [file join $::root tests cases limits_garbled.toml]
} -returnCodes error -result "limits file [file join $::root tests cases limits_garbled.toml]: Expected ']]' at the end of an array declaration (at line 3, column 9)"

test corners-none "a limits file without corners fails" -body {
    spice::corners [file join $::root tests cases limits_no_corners.toml]
} -returnCodes error -match glob -result {*has no corners}

test corners-missing "a missing limits file fails" -body {
    spice::corners [file join $::root tests cases no_such_limits.toml]
} -returnCodes error -match glob -result {*cannot be read}

test run-failed-simulation "a deck that ngspice cannot run fails" -body {
    spice::run [file join $work broken] "* broken\nX1 a b no_such_subckt\n.control\nop\n.endc\n.end"
} -returnCodes error -match glob -result {*ngspice*}

# The bench at tt on the schematic against 15 units times the mirror ratio of one unit to the
# reference slot. A factor of 2 or a swapped load would be far outside 1%.
test fullscale-hand-tt "fullscale bench at tt within 1% of 15 x ratio x 20 uA" -body {
    set corner [corner tt]
    set ::fullscale_tt [handcalc::bench [file join $::root benches fullscale.sp] $corner $spicedir [file join $work bench]]
    set ::ratio_tt [spice::run [file join $work ratio] [handcalc::ratio_deck $corner $spicedir $sizing] [rails::of $corner]]
    set hand [handcalc::hand_full_scale $::ratio_tt [dict get $sizing conditions]]
    set error [expr {abs([dict get $::fullscale_tt ifs_ua] - $hand) / $hand}]
    list [expr {$error < 0.01}] [expr {abs([dict get $::ratio_tt ratio] - 1) < 0.05}]
} -result {1 1}

# At full scale every unit's OUTN side carries its keep-alive current alone, and OUTP the units'
# currents and their keep-alive currents.
test fullscale-bench-outn "OUTN carries 15 keep-alive currents at full scale, within 2%" -body {
    set hand [expr {15 * [dict get $::ratio_tt keepalive_ua]}]
    puts [format "    OUTN at full scale %.3f uA, 15 keep-alive currents %.3f uA" [dict get $::fullscale_tt ioutn_ua] $hand]
    expr {abs([dict get $::fullscale_tt ioutn_ua] - $hand) / $hand < 0.02}
} -result 1

test hand-calc-command-garbled "the command refuses a garbled limits file" -body {
    set code [catch {exec tclsh [file join $::root bin nascent-sizer] hand-calc \
        --limits [file join $::root tests cases limits_garbled.toml] --work [file join $work command]} message]
    list $code [lindex [split $message \n] 0]
} -result [list 1 "nascent-sizer: limits file [file join $::root tests cases limits_garbled.toml]: Expected ']]' at the end of an array declaration (at line 3, column 9)"]

test hand-calc-command-help "the command answers --help" -body {
    exec tclsh [file join $::root bin nascent-sizer] hand-calc --help
} -match glob -result {usage: nascent-sizer hand-calc*}

# The plan's rule for VBN: each unit current within 1% of IREF with OUTP at AVDD - 0.3 V, at every corner.
test unit-ratio-corners "one unit within 1% of IREF at every corner" -body {
    set outside {}
    foreach corner [spice::corners $limits] {
        set name [dict get $corner name]
        set ratio [dict get [spice::run [file join $work ratio_$name] [handcalc::ratio_deck $corner $spicedir $sizing] [rails::of $corner]] ratio]
        if {abs($ratio - 1) > 0.01} {
            lappend outside $name [format %.4f $ratio]
        }
    }
    set outside
} -result {}

cleanupTests
