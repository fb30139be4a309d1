# The supply bench, on an ideal dac and on the schematic against the sizing record's branches

source [file join $::root lib dac handcalc.tcl]
source [file join $::root lib dac netlist.tcl]

set limits [file join $::root signoff dac.limits.toml]
set bench [file join $::root benches supply.sp]
set work [makeDirectory supply_work]
set record [file join $::root design sizing.tcl]
set spicedir [file join $work spice]
netlist::write $record $spicedir

proc near {a b tolerance} {
    expr {abs($a - $b) <= $tolerance}
}

proc supply_read {log} {
    spice::log_figures $log {iavdd_ma iloads_ma ibias_ma supply_code ilow_ma}
}

# the bench on the ideal dac, whose AVDD pin draws BASE uA and EARLY or LATE more at two codes each
proc ideal_bench {name base early late} {
    lassign [spice::split_bench $::bench] circuit commands
    set header ".param vdd=3.3 vddl=1.8 base=$base early=$early late=$late\n[conditions::params [conditions::read]]"
    set deck [spice::bench_deck $circuit $header ".include [file join $::root tests cases supply_ideal_dac.spice]\n"]
    append deck "\n.control\n$commands\n.endc\n.end\n"
    set dir [file join $::work ideal_$name]
    spice::run $dir $deck
    supply_read [file join $dir run.log]
}

# 300 uA through the loads at every code, whichever side each unit is on
test supply-ideal-early "the larger draw early in the code is picked, with the split at that code" -body {
    set figures [ideal_bench early 20 6 4]
    list [near [dict get $figures iavdd_ma] 0.326 1e-6] [dict get $figures supply_code] \
        [near [dict get $figures iloads_ma] 0.300 1e-6] [near [dict get $figures ibias_ma] 0.026 1e-6] \
        [near [dict get $figures ilow_ma] 0.320 1e-6]
} -result {1 3.000000e+00 1 1 1}

test supply-ideal-late "the larger draw late in the code is picked, with the split at that code" -body {
    set figures [ideal_bench late 20 4 6]
    list [near [dict get $figures iavdd_ma] 0.326 1e-6] [dict get $figures supply_code] \
        [near [dict get $figures ibias_ma] 0.026 1e-6]
} -result {1 1.300000e+01 1}

test supply-ideal-reference-apart "the ideal reference's 20 uA stays out of the figure" -body {
    set figures [ideal_bench flat 0 0 0]
    near [dict get $figures iavdd_ma] 0.300 1e-6
} -result 1

test supply-no-dac "a bench with no dac fails" -body {
    lassign [spice::split_bench $bench] circuit commands
    set deck [spice::bench_deck $circuit ".param vdd=3.3 vddl=1.8\n[conditions::params [conditions::read]]" ""]
    append deck "\n.control\n$commands\n.endc\n.end\n"
    spice::run [file join $work ideal_none] $deck
} -returnCodes error -match glob -result {*dac*}

# The record's branches come from the sizer's own decks with device probes, and the bench reads
# only its ammeters, so a current counted twice, left out or off by a factor shows here.
test supply-schematic-against-record "the bench at tt against the record's branch currents" -body {
    set corner [spice::corner $limits tt]
    set dir [file join $work schematic_tt]
    handcalc::bench $bench $corner $spicedir $dir
    set figures [supply_read [file join $dir run.log]]
    set hand [handcalc::supply_from_record [record::read $record] tt]
    puts [format "    tt: %.2f uA from AVDD (loads %.2f, bias %.2f) in the bench, %.2f (%.2f, %.2f) from the record" \
        [expr {1000 * [dict get $figures iavdd_ma]}] [expr {1000 * [dict get $figures iloads_ma]}] \
        [expr {1000 * [dict get $figures ibias_ma]}] [dict get $hand total_ua] [dict get $hand loads_ua] \
        [dict get $hand bias_ua]]
    list [expr {abs(1000 * [dict get $figures iavdd_ma] / [dict get $hand total_ua] - 1) < 0.005}] \
        [expr {abs(1000 * [dict get $figures iloads_ma] / [dict get $hand loads_ua] - 1) < 0.005}] \
        [expr {abs(1000 * [dict get $figures ibias_ma] / [dict get $hand bias_ua] - 1) < 0.01}]
} -result {1 1 1}

test supply-record-missing "a record without the branch currents fails" -body {
    set sizing [record::read $record]
    dict unset sizing predicted tt i_follower_ua
    handcalc::supply_from_record $sizing tt
} -returnCodes error -result {sizing record has no predicted i_follower_ua at tt}

cleanupTests
