# The 16 codes on 40 fresh mismatch draws at ss_hot, each operating point held to the rails (review case R12)
# needs: extracted

source [file join $::root tests extracted.tcl]

set work [makeDirectory rails_draws_work]
set command [file join $::root bin nascent-sizer]
set views [suite_views c]
set spicedir [dict get $views spice]

# the command's exit code and its last line, after its progress
proc draws {args} {
    set code [catch {exec tclsh $::command draws --corner ss_hot {*}$args 2>@1} output]
    set lines [lsearch -all -inline -not -exact [split $output \n] "child process exited abnormally"]
    list $code [lindex $lines end]
}

# Seeds 1 ... 40 are ours. Without the nodeset, seed 10 of the schematic put VDRV at 317 V at code 1.
test draws-schematic-ss-hot "40 fresh draws of the schematic at ss_hot land inside the rails" -body {
    draws --samples 40 --seed 1 --spice $spicedir --work [file join $work schematic]
} -result {0 {ss_hot: 0 of 40 draws outside the rails, 0 failed otherwise}}

test draws-extracted-ss-hot "40 fresh draws of the extracted array at ss_hot land inside the rails" -body {
    draws --samples 40 --seed 1 --spice $spicedir --netlist [dict get $views c] --work [file join $work extracted]
} -result {0 {ss_hot: 0 of 40 draws outside the rails, 0 failed otherwise}}

# the same draw with the nodeset's line taken out, as the benches ran before it
test draws-without-nodeset "seed 10 of the schematic without the nodeset is refused by the guard" -body {
    set bare [file join $work bare]
    file mkdir $bare
    foreach name {dac_unit dac_ref dac conditions} {
        file copy -force [file join $spicedir $name.spice] $bare
    }
    set channel [open [file join $bare nodeset.spice] w]
    puts $channel "* no nodeset"
    close $channel
    lassign [draws --samples 1 --seed 10 --spice $bare --work [file join $work bare_run]] code line
    set channel [open [file join $work bare_run seed10 ngspice.log] r]
    set log [read $channel]
    close $channel
    list $code $line [regexp {rails guard: outside: .* xdut.vdrv at 31\d\.\d V at point 1} $log]
} -result {1 {ss_hot: 1 of 1 draws outside the rails, 0 failed otherwise} 1}

# the extracted array started on the high state, so the guard reads the extracted netlist's names
test draws-extracted-forced-high "a draw of the extracted array started at VDRV = 316 V is refused" -body {
    set forced [file join $work forced]
    file mkdir $forced
    set channel [open [file join $forced nodeset.spice] w]
    puts $channel ".nodeset v(xdut.vdrv)=316"
    close $channel
    file copy -force [file join $spicedir conditions.spice] $forced
    lassign [draws --samples 1 --seed 1 --spice $forced --netlist [dict get $views c] --work [file join $work forced_run]] code line
    set channel [open [file join $work forced_run seed1 ngspice.log] r]
    set log [read $channel]
    close $channel
    list $code $line [regexp {rails guard: outside: .* xdut.vdrv at 3\d\d\.?\d* V at point \d+} $log]
} -result {1 {ss_hot: 1 of 1 draws outside the rails, 0 failed otherwise} 1}

test draws-bad-samples "a count of draws that is not a positive whole number fails" -body {
    draws --samples 0 --spice $spicedir --work [file join $work bad]
} -result {1 {nascent-sizer: --samples needs a positive whole number, not '0'}}

test draws-unknown-corner "a corner that the limits file lacks fails" -body {
    set code [catch {exec tclsh $command draws --corner nokit_corner --spice $spicedir --work [file join $work unknown]} output]
    list $code [lindex [split $output \n] 0]
} -match glob -result {1 {nascent-sizer: limits file * has no corner 'nokit_corner'}}

test draws-no-nodeset "a schematic folder without the nodeset fails" -body {
    set empty [file join $work empty]
    file mkdir $empty
    foreach name {dac_unit dac_ref dac} {
        file copy -force [file join $spicedir $name.spice] $empty
    }
    draws --samples 1 --spice $empty --work [file join $work empty_run]
} -match glob -result {1 {nascent-sizer: nodeset */empty/nodeset.spice is missing (run nascent-sizer netlist first)}}

test draws-help "the command answers --help" -body {
    exec tclsh $command draws --help
} -match glob -result {usage: nascent-sizer draws*}

cleanupTests
