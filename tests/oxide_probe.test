# Probe of the off switch's drain through a full-scale step, ahead of the oxide bench

source [file join $::root lib dac handcalc.tcl]

set limits [file join $::root signoff dac.limits.toml]
set work [makeDirectory oxide_probe_work]
set spicedir [file join $work spice]
exec tclsh [file join $::root bin nascent-sizer] netlist --out $spicedir

# every input stepped from 0 to VDDL at 20 ns, after 20 ns with OUTP switched off
proc step_deck {corner} {
    set deck "* off-drain probe through a full-scale step\n"
    append deck [spice::header $corner] [handcalc::cells $::spicedir]
    append deck {
VAVDD AVDD 0 {vdd}
VVDDL VDDL 0 {vddl}
VD D 0 PULSE(0 {vddl} 20n 0.1n 0.1n 20n 40n)
IREF AVDD IREF 20u
RP AVDD OUTP 1k
RN AVDD OUTN 1k
CP OUTP 0 200f
CN OUTN 0 200f
XDUT D D D D D D D D D D D D D D D OUTP OUTN IREF AVDD VDDL 0 dac
.control
set num_threads=1
tran 10p 40n
let drain_before = v(XDUT.XU1.n2p)[1000]
let drain_peak = maximum(v(XDUT.XU1.n2p))
print drain_before drain_peak
.endc
.end
}
    return $deck
}

# The off drain before the step against the hand calculation's full-scale point, where the same
# drain sits on the OUTN side; the step only adds to it.
test oxide-probe-sense "the probe reads the off switch's drain before the step" -body {
    set corner [spice::corner $limits tt]
    set figures [spice::run [file join $work tt] [step_deck $corner] [rails::of $corner]]
    set point [spice::run [file join $work tt_point] [handcalc::dac_deck $corner $spicedir] [rails::of $corner]]
    puts [format "    tt: off drain %.3f V before the step, %.3f V in the full-scale point" \
        [dict get $figures drain_before] [dict get $point off_drain]]
    list [expr {abs([dict get $figures drain_before] - [dict get $point off_drain]) < 0.02}] \
        [expr {[dict get $figures drain_peak] >= [dict get $figures drain_before]}]
} -result {1 1}

test oxide-probe-ff-hot "the off switch's drain stays under 1.95 V through the step at ff_hot" -body {
    set corner [spice::corner $limits ff_hot]
    set figures [spice::run [file join $work ff_hot] [step_deck $corner] [rails::of $corner]]
    expr {[dict get $figures drain_peak] <= 1.95 ? "under" : [format "%.2f V" [dict get $figures drain_peak]]}
} -result under

cleanupTests
