# The sizer's later steps: switches, cascode, VDRV and VCASC

source [file join $::root lib dac sizer.tcl]

set limits_file [file join $::root signoff dac.limits.toml]
set margins [design::read [file join $::root design margins.tcl] $limits_file]
set limits [sizer::stage_limits $limits_file $margins]
set work [makeDirectory stage_work]

# one corner's figures that keep every rule with a little room
set good {
    vds 0.60 vdsat 0.45 ratio 1.005 vbn 1.2 vcasc 1.7 vdrv 1.5 von 0.03 overdrive 0.2
    casc_vds 2.0 casc_vdsat 0.2 vmax_v 1.7 vmax_at {up xs_m3_vgb} settle_ns 1.0 rout_mohm 20
}

test stage-limits "the specification's oxide, rout and settling figures come from the limits file" -body {
    list [dict get $limits oxide] [dict get $limits rout] [dict get $limits settle]
} -result {1.95 2 2.5}

test stage-limits-target "a settling target at the specification's limit fails" -body {
    sizer::stage_limits $limits_file [dict replace $margins settle_target_ns 2.5]
} -returnCodes error -match glob -result {*leaves no margin*}

test stage-limits-missing-row "a limits file without the rout row fails" -body {
    sizer::stage_limits [file join $::root tests cases stage_limits_without_rout.toml] $margins
} -returnCodes error -match glob -result {*has no row 'rout'}

# each rule just past its margin and just inside it

test stage-failures-none "figures inside every rule pass" -body {
    sizer::stage_failures $good $margins $limits
} -result {}

test stage-failures-oxide "a switch pair just above 1.95 V less the margin fails, just under passes" -body {
    list [sizer::stage_failures [dict replace $good vmax_v 1.8001] $margins $limits] \
        [sizer::stage_failures [dict replace $good vmax_v 1.7999] $margins $limits]
} -result {{{switch pair 1.800 V (up xs_m3_vgb) above 1.800 V}} {}}

test stage-failures-drop "a switch drop just past 50 mV fails" -body {
    list [sizer::stage_failures [dict replace $good von 0.0501] $margins $limits] \
        [sizer::stage_failures [dict replace $good von 0.0499] $margins $limits]
} -result {{{switch drops 0.050 V}} {}}

test stage-failures-overdrive "an overdrive just under 0.1 V fails" -body {
    list [sizer::stage_failures [dict replace $good overdrive 0.0999] $margins $limits] \
        [sizer::stage_failures [dict replace $good overdrive 0.1001] $margins $limits]
} -result {{{switch overdrive 0.100 V}} {}}

test stage-failures-cascode "a cascode just under VDSAT plus the margin fails" -body {
    list [sizer::stage_failures [dict replace $good casc_vds 0.2999] $margins $limits] \
        [sizer::stage_failures [dict replace $good casc_vds 0.3001] $margins $limits]
} -result {{{cascode only 0.100 V above VDSAT}} {}}

test stage-failures-settling "settling just past the target fails" -body {
    list [sizer::stage_failures [dict replace $good settle_ns 1.8001] $margins $limits] \
        [sizer::stage_failures [dict replace $good settle_ns 1.7999] $margins $limits]
} -result {{{settles in 1.800 ns}} {}}

test stage-failures-rout "rout just under twice the specification's minimum fails" -body {
    list [sizer::stage_failures [dict replace $good rout_mohm 3.999] $margins $limits] \
        [sizer::stage_failures [dict replace $good rout_mohm 4.001] $margins $limits]
} -result {{{rout 4.00 Mohm under 4 Mohm}} {}}

# the cap on the cascode's gate area: 1 um2 settles in 1.0 ns and 16 um2 in 2.2 ns, so
# 0.08 ns per um2 and 1 + (1.8 - 1.0) / 0.08 = 11 um2 for a target of 1.8 ns

test area-cap-hand "the area cap against a hand calculation" -body {
    set cap [sizer::area_cap {a {small 1.0 large 2.2}} {2 0.5} {8 2} 1.8]
    list [format %.3f [dict get $cap slope]] [format %.2f [dict get $cap cap]] [dict get $cap corner]
} -result {0.080 11.00 a}

test area-cap-either-order "the corner with the smaller cap binds, whichever comes first" -body {
    list [dict get [sizer::area_cap {a {small 1.0 large 2.2} b {small 1.2 large 2.6}} {2 0.5} {8 2} 1.8] corner] \
        [dict get [sizer::area_cap {b {small 1.2 large 2.6} a {small 1.0 large 2.2}} {2 0.5} {8 2} 1.8] corner]
} -result {b b}

test area-cap-infeasible "a smallest cascode that already misses the target is infeasible" -body {
    sizer::area_cap {a {small 1.9 large 2.2}} {2 0.5} {8 2} 1.8
} -returnCodes error -match glob -result {infeasible: even the smallest cascode, 2/0.5 um, settles in 1.900 ns at a*}

test area-cap-garbled "candidates that do not grow in area fail" -body {
    sizer::area_cap {a {small 1.0 large 2.2}} {8 2} {2 0.5} 1.8
} -returnCodes error -match glob -result {*is not larger than the smallest}

# the centred choice among the bias candidates

proc slack_figures {values} {
    # one corner per entry: {CORNER {CANDIDATE OVERDRIVE ...}}
    set figures {}
    dict for {corner candidates} $values {
        dict for {candidate overdrive} $candidates {
            dict set figures $corner $candidate [dict create overdrive $overdrive]
        }
    }
    return $figures
}

set overdrive_rule {overdrive {values {expr {[dict get $values overdrive] - 0.1}}}}

test slacks-least "a candidate's slack is its least over the corners, whichever corner comes first" -body {
    list [sizer::slacks [slack_figures {a {x 0.3} b {x 0.15}}] $overdrive_rule] \
        [sizer::slacks [slack_figures {b {x 0.15} a {x 0.3}}] $overdrive_rule]
} -match regexp -result {{x {slack 0.0499\d* rule overdrive corner b}} {x {slack 0.0499\d* rule overdrive corner b}}}

test centred-largest-slack "the candidate with the largest least slack is taken in either order" -body {
    set slacks {x {slack 0.02 rule oxide corner a} y {slack 0.05 rule drop corner b}}
    list [sizer::centred $slacks {x y} test] [sizer::centred $slacks {y x} test]
} -result {y y}

test centred-infeasible "no candidate with a positive slack is infeasible, naming the best one's rule" -body {
    sizer::centred {x {slack -0.02 rule oxide corner ff_hot} y {slack -0.05 rule drop corner a}} {x y} "VDRV level diode"
} -returnCodes error -result {infeasible: no VDRV level diode holds at every corner; the best, x, misses oxide by 0.020 V at ff_hot}

# the switch width: each corner stops at its first width that holds

test widest-needed "the widest of the corners' first holding widths, in either corner order" -body {
    set bad [dict replace $good von 0.08]
    set a [dict create {1 0.15} $bad {1.5 0.15} $good]
    set b [dict create {1 0.15} $bad {1.5 0.15} $bad {2 0.15} $good]
    set candidates {{1 0.15} {1.5 0.15} {2 0.15} {2.5 0.15}}
    list [sizer::widest_needed [dict create a $a b $b] $candidates $margins $limits switch] \
        [sizer::widest_needed [dict create b $b a $a] $candidates $margins $limits switch]
} -result {{2 0.15} {2 0.15}}

test widest-needed-none "a corner where even the widest switch fails is infeasible" -body {
    set bad [dict replace $good von 0.08]
    sizer::widest_needed [dict create a [dict create {1 0.15} $bad {2 0.15} $bad]] {{1 0.15} {2 0.15}} $margins $limits switch
} -returnCodes error -match glob -result {infeasible: no switch holds at a; the last, 2/0.15 um, has switch drops 0.080 V}

# peaks predicted from a stepped reference: the gate 0.15 V and the drain 0.3 V over their DC levels

test predict-peaks-hand "predicted peaks add the reference's overshoot to a candidate's DC level" -body {
    set reference {a {gate_dc 1.5 gate_step 1.65 drain_dc 1.0 drain_step 1.3}}
    set figures {a {c1 {gate_dc 1.6 drain_dc 1.0 vmax_dc 1.6} c2 {gate_dc 1.4 drain_dc 1.6 vmax_dc 1.6}}}
    set predicted [sizer::predict_peaks $figures $reference]
    list [format %.3f [dict get $predicted a c1 predicted_vmax]] [format %.3f [dict get $predicted a c2 predicted_vmax]]
} -result {1.750 1.900}

# review case R5: an 8/2 um cascode is rejected on its settling at ss_hot and at fs, in the sizer's
# own stepping deck with the committed record's other sizes

proc stage_session {corner} {
    set sizing [sizer::parametric [file join $::root design devices.tcl] $::margins]
    set deck [sizer::stage_deck [spice::corner $::limits_file $corner] $sizing]
    ngspice::open_session $corner [file join $::work $corner] $deck
}

proc record_sizes {} {
    set record [record::read [file join $::root design sizing.tcl]]
    set sizes {}
    dict for {role names} $sizer::staged {
        dict set sizes $role [list [dict get $record devices $role w] [dict get $record devices $role l]]
    }
    list [list [dict get $record devices m1 w] [dict get $record devices m1 l]] $sizes
}

test r5-cascode-rejected "an 8/2 um cascode fails the settling target at ss_hot and fs" -body {
    lassign [record_sizes] m1 sizes
    set result {}
    foreach corner {ss_hot fs} {
        set handle [stage_session $corner]
        set figures [sizer::try_size $m1 $sizes cascode {1 0} $handle {8 2}]
        set sized [sizer::try_size $m1 $sizes cascode {1 0} $handle [dict get $sizes cascode]]
        ngspice::close_session $handle
        puts [format "    %s: 8/2 um settles in %.3f ns, the sized cascode in %.3f ns" $corner \
            [dict get $figures settle_ns] [dict get $sized settle_ns]]
        lappend result [expr {"settles in [format %.3f [dict get $figures settle_ns]] ns" in \
            [sizer::stage_failures $figures $margins $limits]}] [expr {[dict get $sized settle_ns] < 1.8}]
    }
    set result
} -result {1 1 1 1}

test stage-session-garbled "a stepping deck with an undefined size stops at once with the reason" -body {
    set handle [stage_session tt]
    set code [catch {sizer::stage_evaluate $handle 7.5 3.5 {sw_w {undefined_size}} 0 0} message]
    catch {ngspice::close_session $handle}
    list $code [string match "*undefined_size*" $message]
} -result {1 1}

# The reason for the sizer's check on decks of numbers: with the kit's ngbehavior=hsa, a 1/6 um
# diode at 5 uA sits at another voltage at ss_hot when its size comes from a parameter.
test hsa-number-against-parameter "a size as a number and as a parameter model apart at ss_hot" -body {
    set corner [spice::corner $limits_file ss_hot]
    set result {}
    foreach {name size} {number "w=1 l=6" parameter "w={diode_w} l={diode_l}"} {
        set deck "* diode sized by $name\n[kit::header $corner 0].param diode_w=1 diode_l=6\n"
        append deck ".subckt diode a\nXD a a 0 0 sky130_fd_pr__nfet_g5v0d10v5 $size\n.ends\nXB a diode\nI1 0 a 5u\n"
        append deck ".control\nop\nprint v(a)\n.endc\n.end\n"
        dict set result $name [dict get [spice::run [file join $work hsa_$name] $deck] v(a)]
    }
    puts [format "    ss_hot diode: %.4f V from a number, %.4f V from a parameter" [dict get $result number] [dict get $result parameter]]
    expr {abs([dict get $result number] - [dict get $result parameter]) > 0.005}
} -result 1

cleanupTests
