# The settle bench's measurement on an ideal current step, and the bench itself at tt
# needs: schematic

source [file join $::root lib dac handcalc.tcl]
source [file join $::root lib dac netlist.tcl]
source [file join $::root tests schematic.tcl]

set limits [file join $::root signoff dac.limits.toml]
set cases [file join $::root tests cases]
set bench [file join $::root benches settle.sp]
set work [makeDirectory settle_work]
set spicedir [file join $work spice]
netlist::write [file join $::root design sizing.tcl] $spicedir

proc settle_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc settle_read {log} {
    spice::log_figures $log {settle_up_ns settle_down_ns settle_ns lsb_mv}
}

# the bench's lines whose first word is one of NAMES, each of them present
proc settle_bench_lines {names} {
    set lines [split [spice::bench_text $::bench] \n]
    set result {}
    foreach name $names {
        set found [lsearch -all -inline -regexp $lines "^[string map {. \\.} $name]\\s"]
        if {[llength $found] != 1} {
            return -code error "settle bench has [llength $found] lines starting with $name"
        }
        lappend result [lindex $found 0]
    }
    return [join $result \n]
}

proc settle_control {} {
    set text [spice::bench_text $::bench]
    set start [string first .control $text]
    if {$start < 0} {
        return -code error "settle bench has no .control section"
    }
    return [string range $text $start end]
}

# The bench's ramp and measurement around an ideal step of 15 x 20 uA from one side to the
# other. LOADS replaces the bench's own RC loads where it is given.
proc settle_ideal_deck {{loads ""}} {
    if {$loads eq ""} {
        set loads [settle_bench_lines {RP RN CP CN}]
    }
    set deck "* ideal current step into the settle bench's loads\n.param vdd=3.3 vddl=1.8\n[conditions::params [conditions::read]]"
    append deck [settle_bench_lines {.param VAVDD VRAMP}] \n $loads \n
    append deck {BIP OUTP 0 I = 20u * ({code_from} + ({code_to} - {code_from}) * V(RAMP))
BIN OUTN 0 I = 20u * (15 - {code_from} - ({code_to} - {code_from}) * V(RAMP))
}
    append deck [settle_control]
    return $deck
}

# the bench's resistors with a capacitor of VALUE on each side
proc settle_caps {value} {
    return "[settle_bench_lines {RP RN}]\nCP OUTP 0 $value\nCN OUTN 0 $value"
}

proc settle_ideal {name {loads ""}} {
    set dir [file join $::work $name]
    spice::run $dir [settle_ideal_deck $loads]
    settle_read [file join $dir run.log]
}

proc settle_dac {name benchfile} {
    set dir [file join $::work $name]
    handcalc::bench $benchfile [spice::corner $::limits tt] $::spicedir $dir
    settle_read [file join $dir run.log]
}

# A ramp of length tr acts as steps spread evenly over tr, so once it has ended the error is
# swing (tau/tr) (e^(tr/tau) - 1) e^(-(t - t0)/tau), t0 being the ramp's start. Timed from its
# midpoint the band is met after tau ln(swing/(LSB/2)) + tau ln((tau/tr) (e^(tr/tau) - 1)) - tr/2,
# which is 0.6823 ns for 0.2 ns and 0.1 ns, 2 ps longer than a step at the midpoint.
proc single_pole_ns {tau rise} {
    set swing_lsb 15.0
    expr {$tau * log($swing_lsb / 0.5) + $tau * log($tau / $rise * (exp($rise / $tau) - 1)) - $rise / 2}
}

# A factor of 2 in tau, or timing from either end of the 0.1 ns edge (7% of the figure), is
# well outside 2%.
test settle-single-pole "an ideal step into 1 kohm and 200 fF per side settles as one pole of 0.2 ns" -body {
    set figures [settle_ideal single_pole]
    set expected [single_pole_ns 0.2 0.1]
    puts [format "    settle_up_ns %.4f, settle_down_ns %.4f, single pole %.4f ns, lsb_mv %.3f" \
        [dict get $figures settle_up_ns] [dict get $figures settle_down_ns] $expected [dict get $figures lsb_mv]]
    list [expr {abs([dict get $figures settle_up_ns] / $expected - 1) < 0.02}] \
        [expr {abs([dict get $figures settle_down_ns] / $expected - 1) < 0.02}] \
        [expr {abs([dict get $figures lsb_mv] / 40.0 - 1) < 0.001}]
} -result {1 1 1}

test settle-slower-up "a slower step up gives settle_ns from the step up" -body {
    set figures [settle_ideal slower_up [settle_caps {{code_to > code_from ? 400f : 200f}}]]
    list [expr {[dict get $figures settle_ns] == [dict get $figures settle_up_ns]}] \
        [expr {abs([dict get $figures settle_up_ns] / [single_pole_ns 0.4 0.1] - 1) < 0.02}] \
        [expr {abs([dict get $figures settle_down_ns] / [single_pole_ns 0.2 0.1] - 1) < 0.02}]
} -result {1 1 1}

test settle-slower-down "a slower step down gives settle_ns from the step down" -body {
    set figures [settle_ideal slower_down [settle_caps {{code_to < code_from ? 400f : 200f}}]]
    list [expr {[dict get $figures settle_ns] == [dict get $figures settle_down_ns]}] \
        [expr {abs([dict get $figures settle_down_ns] / [single_pole_ns 0.4 0.1] - 1) < 0.02}] \
        [expr {abs([dict get $figures settle_up_ns] / [single_pole_ns 0.2 0.1] - 1) < 0.02}]
} -result {1 1 1}

# 20 pF per side is a time constant of 20 ns, twice the window
test settle-never-in-band "an output that never reaches the band stops the run with an error" -body {
    set code [catch {settle_ideal never [settle_caps 20p]} message]
    list $code [string match {*still outside the band at the end of the step from code 0 to 15*} \
        [settle_text [file join $work never run.log]]]
} -result {1 1}

# 1.5 pF per side reaches the band about 5.7 ns into the 10 ns window
test settle-late-in-window "an output that reaches the band only in the window's second half is refused" -body {
    set code [catch {settle_ideal late [settle_caps 1.5p]} message]
    list $code [string match {*enters the band in the second half of the window*} \
        [settle_text [file join $work late run.log]]]
} -result {1 1}

test settle-reader-garbled "a figure that is not a number fails the reader" -body {
    settle_read [file join $cases settle_garbled.txt]
} -returnCodes error -match glob -result {*settle_ns = '0.9.15', not a number}

test settle-reader-missing "a missing figure fails the reader" -body {
    settle_read [file join $cases settle_missing.txt]
} -returnCodes error -match glob -result {*printed no settle_ns}

test settle-reader-error "a log that reports an error fails the reader" -body {
    settle_read [file join $cases settle_error.txt]
} -returnCodes error -match glob -result {*reports 'error: settle: *}

test settle-reader-no-log "a missing log fails the reader" -body {
    settle_read [file join $cases settle_no_such.txt]
} -returnCodes error -match glob -result {*cannot be read}

# Doubling the window must leave the figure where it is, so the final approach lies inside it. The
# bench as it stands is run once for the suite (tests/schematic.tcl); the longer window here.
test settle-dac-tt "the dac at tt settles inside the row, the same in a window twice as long" -body {
    set figures [settle_read [file join [suite_schematic settle_tt] run.log]]
    set text [settle_text $bench]
    if {[regsub -all {(?n)^tran 2p 10n$} $text {tran 2p 20n} text] != 2} {
        error "the settle bench does not run two transients of 10 ns"
    }
    set long [file join $work settle_20ns.sp]
    set channel [open $long w]
    puts -nonewline $channel $text
    close $channel
    set longer [settle_dac dac_tt_20ns $long]
    puts [format "    settle_up_ns %.4f, settle_down_ns %.4f, in 20 ns %.4f and %.4f, lsb_mv %.3f" \
        [dict get $figures settle_up_ns] [dict get $figures settle_down_ns] \
        [dict get $longer settle_up_ns] [dict get $longer settle_down_ns] [dict get $figures lsb_mv]]
    list [expr {[dict get $figures settle_ns] > [single_pole_ns 0.2 0.1] && [dict get $figures settle_ns] < 2.5}] \
        [expr {abs([dict get $longer settle_up_ns] - [dict get $figures settle_up_ns]) < 0.002}] \
        [expr {abs([dict get $longer settle_down_ns] - [dict get $figures settle_down_ns]) < 0.002}] \
        [expr {abs([dict get $figures lsb_mv] / 40.0 - 1) < 0.02}]
} -result {1 1 1 1}

cleanupTests
