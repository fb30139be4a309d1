# The rout bench at tt against the small-signal impedance of the same node

source [file join $::root lib dac handcalc.tcl]
source [file join $::root lib dac netlist.tcl]

set limits [file join $::root signoff dac.limits.toml]
set cases [file join $::root tests cases]
set bench [file join $::root benches rout.sp]
set work [makeDirectory rout_work]
set spicedir [file join $work spice]
netlist::write [file join $::root design sizing.tcl] $spicedir

proc rout_read {log} {
    spice::log_figures $log {rout_mohm ioutp_ua}
}

# The bench's own circuit with an AC volt on the source that holds OUTP. At 10 Hz the node's
# capacitance is negligible, so 1/|I| is its resistance.
proc rout_ac_deck {corner} {
    set circuit [handcalc::bench_circuit $::bench]
    if {[regsub {(?n)^(VOUTP OUTP HOLD \{vdd - 0.15\})$} $circuit {\1 AC 1} circuit] != 1} {
        return -code error "the rout bench has no source VOUTP holding OUTP"
    }
    set deck "* rout, small-signal impedance at OUTP\n"
    append deck [spice::header $corner] [handcalc::cells $::spicedir] [conditions::params [conditions::read]] $circuit
    append deck {
.control
set num_threads=1
ac lin 1 10 10
let rout_ac_mohm = 1 / mag(i(VOUTP)) / 1e6
print rout_ac_mohm
.endc
.end
}
    return $deck
}

# A factor of 2, or a current read from the wrong side or with the wrong sign, is far outside 2%.
test rout-ac-tt "the bench's rout at tt is within 2% of the AC impedance of the node" -body {
    set corner [spice::corner $limits tt]
    set dir [file join $work bench_tt]
    handcalc::bench $bench $corner $spicedir $dir
    set figures [rout_read [file join $dir run.log]]
    set ac [spice::run [file join $work ac_tt] [rout_ac_deck $corner] [rails::of $corner]]
    if {![dict exists $ac rout_ac_mohm]} {
        error "the AC run printed no rout_ac_mohm"
    }
    set dc [dict get $figures rout_mohm]
    set small [dict get $ac rout_ac_mohm]
    puts [format "    rout_mohm %.3f from the bench, %.3f from AC, OUTP carries %.2f uA" $dc $small [dict get $figures ioutp_ua]]
    list [expr {abs($dc / $small - 1) < 0.02}] [expr {$dc > 2}]
} -result {1 1}

# Cell 1 adds 20 uA to the keep-alive currents of 17 cascodes on OUTP, about 0.5 uA each.
test rout-code-one "the bench holds exactly one cell on OUTP" -body {
    set figures [rout_read [file join $work bench_tt run.log]]
    set current [dict get $figures ioutp_ua]
    expr {$current > 25 && $current < 32}
} -result 1

test rout-reader-garbled "a rout figure that is not a number fails the reader" -body {
    rout_read [file join $cases rout_garbled.txt]
} -returnCodes error -match glob -result {*rout_mohm = '19.12e+', not a number}

test rout-reader-missing "a missing rout figure fails the reader" -body {
    rout_read [file join $cases rout_missing.txt]
} -returnCodes error -match glob -result {*printed no rout_mohm}

test rout-reader-no-log "a missing log fails the reader" -body {
    rout_read [file join $cases rout_no_such.txt]
} -returnCodes error -match glob -result {*cannot be read}

cleanupTests
