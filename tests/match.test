# Matching fit of nfet_g5v0d10v5 on the _mm section

source [file join $::root lib spice.tcl]
source [file join $::root lib match.tcl]
source [file join $::root lib dac design.tcl]

set limits [file join $::root signoff dac.limits.toml]
set margins [design::read [file join $::root design margins.tcl]]
set work [makeDirectory match_work]
set tt [spice::corner $limits tt]

# the model's coefficient as the kit's file sets it, read here on its own
proc model_avt {} {
    set channel [open [file join $::env(PDK_ROOT) sky130A libs.tech combined continuous models_global.spice] r]
    set text [read $channel]
    close $channel
    regexp -line {sw_mm_vth0_sky130_fd_pr__nfet_g5v0d10v5\s*=\s*(\S+)} $text -> value
    expr {$value * 1000}
}

proc vth_list {draws} {
    lmap entry $draws {lmap sample [lindex $entry 2] {lindex $sample 0}}
}

# draws of a known spread: VT = mean + sigma * u for fixed u, current following VT with gm/I = 5
proc synthetic {sizes sigmas} {
    set draws {}
    foreach pair $sizes sigma $sigmas {
        set samples {}
        foreach u {-1.5 -1 -0.5 0 0.5 1 1.5} {
            set vth [expr {0.8 + $sigma * $u}]
            set current [expr {1e-5 * (1 - 5 * ($vth - 0.8))}]
            lappend samples [list $vth $current [expr {5 * $current}]]
        }
        lappend draws [concat $pair [list $samples]]
    }
    return $draws
}

# The command's fit at tt against the model's coefficient. A factor of 2 either way, or a fit taken
# from the current instead of VT, would be far outside 10%.
test match-avt-model "the fitted A_VT lies within 10% of the model's coefficient" -body {
    set output [exec tclsh [file join $::root bin nascent-sizer] match --work [file join $work command] 2>@1]
    regexp -line {^A_VT (\S+) mV um$} $output -> avt
    puts "    matching fit: A_VT $avt mV um against the model's [model_avt] mV um"
    list [expr {abs($avt - [model_avt]) / [model_avt] <= 0.10}] [string match "*model loads: 1*" $output]
} -result {1 1}

test match-plain-fails "a fit on the plain section fails with a reason and never gives zero" -body {
    match::run $tt 0 1 {{1 1} {2 2}} 20 [file join $work plain]
} -returnCodes error -match glob -result {*all have the same VT, so the run drew no mismatch*load the _mm section*}

test match-same-seed "two fresh runs with one seed give the same draws" -body {
    set first [vth_list [match::sample $tt 1 7 {{1 1}} 30 [file join $work seed_a]]]
    set second [vth_list [match::sample $tt 1 7 {{1 1}} 30 [file join $work seed_b]]]
    list [expr {$first eq $second}] [llength [lsort -unique [lindex $first 0]]]
} -result {1 30}

test match-other-seed "another seed gives other draws" -body {
    set first [vth_list [match::sample $tt 1 7 {{1 1}} 30 [file join $work seed_c]]]
    set second [vth_list [match::sample $tt 1 8 {{1 1}} 30 [file join $work seed_d]]]
    expr {$first ne $second}
} -result 1

test match-empty "an empty answer fails" -body {
    match::draws {} {{1 1}} 3
} -returnCodes error -result {the matching run printed no vth for copy 1 of 1/1 um}

test match-garbled "a garbled value fails" -body {
    match::draws {{@m.xfit1_1.msky130_fd_pr__nfet_g5v0d10v5[vth] = 0.8.1}} {{1 1}} 1
} -returnCodes error -match glob -result {*not a number}

test match-no-current "a copy without current fails" -body {
    match::fit [list [list 1 1 {{0.8 1e-5 5e-5} {0.81 0.0000000000e+00 5e-5} {0.79 1e-5 5e-5}}]]
} -returnCodes error -result {a copy of 1/1 um carries no current}

# 20 equal thresholds of 0.81961034801 V have a computed deviation of about 1e-16 V, not zero
test match-equal-rounding "equal thresholds whose mean rounds still fail as no mismatch" -body {
    match::fit [list [list 1 1 [lrepeat 20 {8.1961034801e-01 3.75e-06 1.18e-05}]]]
} -returnCodes error -match glob -result {*all have the same VT, so the run drew no mismatch*}

test match-too-few "a fit on fewer than three copies fails" -body {
    match::fit [list [list 1 1 {{0.8 1e-5 5e-5} {0.81 1e-5 5e-5}}]]
} -returnCodes error -match glob -result {*at least 3 copies*}

# Sample deviations of the seven offsets are 1.0801 sigma, so sizes 1/1 and 2/2 with sigma 8 and
# 4 mV give a slope of exactly 8 x 1.0801 mV um through the origin.
test match-fit-hand "the fit of known spreads gives the hand-calculated slope" -body {
    set fit [match::fit [synthetic {{1 1} {2 2}} {0.008 0.004}]]
    set hand [expr {8 * sqrt(7.0 / 6.0)}]
    list [expr {abs([dict get $fit avt_mv_um] - $hand) < 1e-9}] [expr {abs([dict get $fit abeta_pct_um]) < 1e-6}]
} -result {1 1}

test match-judge-inside "a fit 9.9% away on either side passes" -body {
    list [format %.2f [match::judge {avt_mv_um 9.0118} 8.2 10]] [format %.2f [match::judge {avt_mv_um 7.3882} 8.2 10]]
} -result {9.90 9.90}

test match-judge-above "a fit 10.1% above the model fails" -body {
    match::judge {avt_mv_um 9.0282} 8.2 10
} -returnCodes error -result {A_VT 9.028 mV um lies 10.1% from the model's 8.200 mV um, outside 10%}

test match-judge-below "a fit 10.1% below the model fails" -body {
    match::judge {avt_mv_um 7.3718} 8.2 10
} -returnCodes error -result {A_VT 7.372 mV um lies 10.1% from the model's 8.200 mV um, outside 10%}

test match-command-corner "the command refuses a corner that the limits file lacks" -body {
    set code [catch {exec tclsh [file join $::root bin nascent-sizer] match --corner nokit_corner --work [file join $work bad]} message]
    list $code [string match "*has no corner 'nokit_corner'*" $message]
} -result {1 1}

test match-command-help "the command answers --help" -body {
    exec tclsh [file join $::root bin nascent-sizer] match --help
} -match glob -result {usage: nascent-sizer match*}

cleanupTests
