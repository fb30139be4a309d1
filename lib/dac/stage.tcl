# The sizer's later steps: switches, cascode, VDRV and VCASC, each against its floor and ceiling

namespace eval sizer {
    # the devices these steps size, each with the parameters that carry its W and L in the decks
    variable staged {
        switch     {sw_w sw_l}
        cascode    {casc_w casc_l}
        vcasc_n    {vcasc_w vcasc_l}
        vdrv_level {vdrv_w vdrv_l}
    }

    # one unit steps into a fifteenth of the load, which moves it exactly as fifteen units move the
    # whole load while the bias nodes stay stiff
    variable units 15
    variable edge_start 1e-9
    variable edge 0.1e-9
    variable window 6e-9

    variable switch_model msky130_fd_pr__nfet_01v8

    # AVDD's branches in the bias (the mirror's diode, VCASC, the follower's gate, the VDRV
    # follower) and the keep-alive devices of the unit that is on, by the figure each gives
    variable supply_branches {
        i_mirror_ua   xbias.xmp1.msky130_fd_pr__pfet_g5v0d10v5
        i_vcasc_ua    xbias.xmp2.msky130_fd_pr__pfet_g5v0d10v5
        i_vgate_ua    xbias.xmp3.msky130_fd_pr__pfet_g5v0d10v5
        i_follower_ua xbias.xmf1.msky130_fd_pr__nfet_g5v0d10v5
        keep_on_ua    xu1.xm6.msky130_fd_pr__nfet_g5v0d10v5
        keep_off_ua   xu1.xm7.msky130_fd_pr__nfet_g5v0d10v5
    }
}

# the sizes of the staged devices as parameters of the deck
proc sizer::staged_parameters {sizing} {
    variable staged
    set text ""
    set start {}
    dict for {role names} $staged {
        lassign $names wname lname
        set device [record::device $sizing $role]
        append text ".param $wname=[dict get $device w] $lname=[dict get $device l]\n"
        dict set start $role [list [dict get $device w] [dict get $device l]]
        dict set sizing devices $role w "{$wname}"
        dict set sizing devices $role l "{$lname}"
    }
    dict set sizing start $start
    list $text $sizing
}

# The stepping unit XS and its scaled load. DSTEP goes from step_from to the other code.
proc sizer::step_circuit {} {
    variable units
    variable edge_start
    variable edge
    set rise [expr {$edge_start + $edge}]
    set text "* one unit stepping into a fifteenth of the load\n.param step_from=0\n"
    append text "VSTEP DSTEP 0 PWL(0 {vddl*step_from} $edge_start {vddl*step_from} $rise {vddl*(1-step_from)})\n"
    append text "XS DSTEP SP SN IREF VCASC VDRV VDDL 0 dac_unit\n"
    foreach side {P N} {
        append text "RS$side AVDD S$side {rload * $units}\n"
        append text "CS$side S$side 0 {cload / $units}\n"
    }
    return $text
}

# Control lines that print the currents drawn from AVDD by the bias's branches and a unit's
# keep-alive currents, in uA. The record keeps them, and the supply bench is checked against them.
proc sizer::supply_lines {} {
    variable supply_branches
    set lines {}
    dict for {name device} $supply_branches {
        lappend lines "let $name = abs(@m.$device\[id\]) * 1e6"
    }
    lappend lines "print [join [dict keys $supply_branches]]"
}

# the six terminal pairs of a switch as ngspice expressions, body at node 0
proc sizer::pairs {drain gate source} {
    list vgs "v($gate)-v($source)" vgd "v($gate)-v($drain)" vgb "v($gate)" \
        vds "v($drain)-v($source)" vdb "v($drain)" vsb "v($source)"
}

# every switch of the sizing deck: XU1 on OUTP, XS in its starting state and the replica switch
proc sizer::switches {} {
    list xu1.m2 {xu1.n2p xu1.gp xu1.n1} xu1.m3 {xu1.n2n xu1.gn xu1.n1} \
        xs.m2 {xs.n2p xs.gp xs.n1} xs.m3 {xs.n2n xs.gn xs.n1} \
        xref.m2 {xref.n2 VDRV xref.n1}
}

# control lines that print the largest magnitude of every pair of every switch as NAME_PAIR
proc sizer::oxide_lines {prefix} {
    set lines {}
    set names {}
    foreach {name nodes} [switches] {
        foreach {pair expression} [pairs {*}$nodes] {
            set vector ${prefix}_[string map {. _} $name]_$pair
            lappend lines "let $vector = vecmax(abs($expression))"
            lappend names $vector
        }
    }
    lappend lines "print [join $names]"
    return $lines
}

# Time from the input edge's 50% point to the last moment the differential output of the stepping
# unit lies outside half an LSB of its final value, the LSB being a fifteenth of the step.
proc sizer::settle_lines {name} {
    variable units
    variable edge_start
    variable edge
    set middle [expr {$edge_start + $edge / 2.0}]
    list "let step_diff = v(SP) - v(SN)" \
        "let step_final = step_diff\[length(step_diff) - 1\]" \
        "let step_band = abs(step_final - step_diff\[0\]) / $units / 2" \
        "let step_error = abs(step_diff - step_final)" \
        "meas tran step_last when step_error=step_band cross=last" \
        "let $name = (step_last - $middle) * 1e9" \
        "print $name"
}

# Figures of one corner with the staged sizes in PARAMETERS (a dict of deck parameters) and M1 at
# W and L: M1's operating point and the unit ratio, the bias nodes, the on switch's drop and
# overdrive, and the largest pair of any switch in DC. With TRANSIENT, both steps of XS add their
# settling and switch peaks; with ROUT, the unit's output resistance at AVDD - 0.3 V.
proc sizer::stage_evaluate {handle w l parameters {transient 1} {rout 0} {step 10p}} {
    variable m1
    variable switch_model
    variable window
    variable supply_branches
    # every request sets all sizes again, so that it holds alone, as a fresh ngspice -b needs
    set setup [list "alterparam m1_w=$w" "alterparam m1_l=$l"]
    dict for {name value} $parameters {
        lappend setup "alterparam $name=$value"
    }
    set commands $setup
    set switch @m.xu1.xm2.$switch_model
    set cascode @m.xu1.xm4.msky130_fd_pr__nfet_g5v0d10v5
    lappend commands "alterparam step_from=0" reset op \
        "let vds = $m1\[vds\]" "let vdsat = $m1\[vdsat\]" "let ratio = $m1\[id\] / @iref\[dc\]" \
        "let vbn = v(IREF)" "let vcasc = v(VCASC)" "let vdrv = v(VDRV)" \
        "let von = v(xu1.n2p) - v(xu1.n1)" "let overdrive = $switch\[vgs\] - $switch\[vth\]" \
        "let casc_vds = $cascode\[vds\]" "let casc_vdsat = $cascode\[vdsat\]" \
        "print vds vdsat ratio vbn vcasc vdrv von overdrive casc_vds casc_vdsat" {*}[supply_lines] \
        {*}[oxide_lines dc]
    if {$rout} {
        lappend commands "let low = v(OUTP) - 0.005" "let high = v(OUTP) + 0.005" \
            "dc vout \$&low \$&high 0.01" \
            "let rout_mohm = 0.01 / (i(VOUT)\[0\] - i(VOUT)\[1\]) / 1e6" "print rout_mohm"
    }
    set figures [ngspice::figures [ngspice::ask $handle [join $commands \n]]]
    if {$rout && ![dict exists $figures rout_mohm]} {
        return -code error "the output sweep printed no rout_mohm"
    }
    if {$transient} {
        foreach {direction from} {up 0 down 1} {
            set commands [concat $setup [list "alterparam step_from=$from" reset "tran $step $window"]]
            lappend commands {*}[settle_lines settle_${direction}_ns] {*}[oxide_lines $direction]
            set figures [dict merge $figures [ngspice::figures [ngspice::ask $handle [join $commands \n]]]]
        }
    }
    set names {vds vdsat ratio vbn vcasc vdrv von overdrive casc_vds casc_vdsat}
    lappend names {*}[dict keys $supply_branches]
    foreach name $names {
        if {![dict exists $figures $name]} {
            return -code error "the operating point printed no $name"
        }
    }
    set result [dict filter $figures key {*}$names]
    set prefixes dc
    if {$transient} {
        foreach name {settle_up_ns settle_down_ns} {
            if {![dict exists $figures $name]} {
                return -code error "the step printed no $name"
            }
        }
        dict set result settle_ns [expr {max([dict get $figures settle_up_ns], [dict get $figures settle_down_ns])}]
        lappend prefixes up down
    }

    # the largest pair of all, and the gate's and the drain's own peaks against the body
    foreach {key pattern} {vmax * gate *_vgb drain *_vdb} {
        foreach prefix {dc step} {
            dict set result ${key}_$prefix -1
        }
    }
    dict set result vmax_at ""
    foreach prefix $prefixes {
        set group [expr {$prefix eq "dc" ? "dc" : "step"}]
        foreach {key pattern} {vmax * gate *_vgb drain *_vdb} {
            set found 0
            dict for {name value} $figures {
                if {![string match ${prefix}_$pattern $name]} {
                    continue
                }
                set found 1
                if {$value > [dict get $result ${key}_$group]} {
                    dict set result ${key}_$group $value
                    if {$key eq "vmax" && $value >= [dict get $result vmax_dc] && $value >= [dict get $result vmax_step]} {
                        dict set result vmax_at "$prefix [string range $name [string length ${prefix}_] end]"
                    }
                }
            }
            if {!$found} {
                return -code error "no $prefix figures of the switches were printed"
            }
        }
    }
    dict set result vmax_v [expr {max([dict get $result vmax_dc], [dict get $result vmax_step])}]
    if {$rout} {
        dict set result rout_mohm [dict get $figures rout_mohm]
    }
    return $result
}

# One corner's deck for the later steps, on the plain section: the reference slot, the bias, the
# unit with OUTP at AVDD - 0.3 V and the stepping unit, with no copies of M1 and no fit devices,
# because every device in the deck costs time in every transient.
proc sizer::stage_deck {corner sizing {kitfile ""}} {
    set deck "* nascent-sizer size, later steps, [dict get $corner name]\n"
    append deck [kit::header $corner 0 "" $kitfile]
    append deck [conditions::params [dict get $sizing conditions]]
    append deck ".param m1_w=4 m1_l=4\n" [dict get $sizing parameters]
    append deck [netlist::dac_unit $sizing] [netlist::dac_ref $sizing] [netlist::dac_bias $sizing]
    append deck [handcalc::ratio_circuit [dict get $sizing nodeset]] [step_circuit]
    return $deck
}

# Runs COMMAND (a prefix taking a session and a candidate) on every candidate at every corner, the
# corners side by side, and returns {CORNER {CANDIDATE FIGURES ...}}.
# With ENOUGH, a prefix that takes one candidate's figures, a corner stops at the first candidate
# for which it returns true.
proc sizer::at_every_corner {sessions candidates command {enough ""}} {
    set tasks {}
    dict for {name handle} $sessions {
        dict set tasks $name [list apply {{handle candidates command enough} {
            set result {}
            foreach candidate $candidates {
                set figures [{*}$command $handle $candidate]
                dict set result $candidate $figures
                if {$enough ne "" && [{*}$enough $figures]} {
                    break
                }
            }
            return $result
        }} $handle $candidates $command $enough]
    }
    ngspice::parallel $tasks
}

proc sizer::holds {margins limits figures} {
    expr {![llength [stage_failures $figures $margins $limits]]}
}

# The switch width is held only to the rules that a wider switch helps: its drop and M1's
# headroom. Its overdrive falls a little as it widens, and VDRV, sized after it, is what sets the
# overdrive and the oxide peaks, so those are judged in VDRV's step and in the final check.
proc sizer::switch_holds {margins figures} {
    expr {[dict get $figures von] <= [dict get $margins switch_von_v]
        && [dict get $figures vds] - [dict get $figures vdsat] >= [dict get $margins headroom_v]}
}

# The first candidate that holds at every corner, where each corner has run its candidates in
# order up to the first that holds there: the last of those over the corners, because a wider
# switch only lowers its drop and raises M1's headroom.
proc sizer::widest_needed {figures candidates margins limits what {holds ""}} {
    if {$holds eq ""} {
        set holds [list sizer::holds $margins $limits]
    } else {
        set holds [list $holds $margins]
    }
    set needed -1
    dict for {corner tried} $figures {
        set last [lindex [dict keys $tried] end]
        if {![{*}$holds [dict get $tried $last]]} {
            set reasons [stage_failures [dict get $tried $last] $margins $limits]
            return -code error "infeasible: no $what holds at $corner; the last, [join $last /] um, has [join $reasons {, }]"
        }
        set needed [expr {max($needed, [lsearch -exact $candidates $last])}]
    }
    lindex $candidates $needed
}

# the deck parameters of the staged sizes in SIZES ({ROLE {W L}})
proc sizer::stage_parameters {sizes} {
    variable staged
    set parameters {}
    dict for {role size} $sizes {
        lassign [dict get $staged $role] wname lname
        dict set parameters $wname [lindex $size 0]
        dict set parameters $lname [lindex $size 1]
    }
    return $parameters
}

# figures of SIZES with one role replaced by CANDIDATE
proc sizer::try_size {m1 sizes role options handle candidate} {
    dict set sizes $role $candidate
    stage_evaluate $handle {*}$m1 [stage_parameters $sizes] {*}$options
}

# The smallest figure of slack (V) over the corners, the rule and corner that give it, for each
# candidate; RULES maps a rule's name to a lambda of one corner's figures. Returns {CANDIDATE
# {slack S rule R corner C}}.
proc sizer::slacks {figures rules} {
    set result {}
    dict for {corner candidates} $figures {
        dict for {candidate values} $candidates {
            dict for {rule lambda} $rules {
                set slack [apply $lambda $values]
                if {![dict exists $result $candidate] || $slack < [dict get $result $candidate slack]} {
                    dict set result $candidate [dict create slack $slack rule $rule corner $corner]
                }
            }
        }
    }
    return $result
}

# The candidate whose least slack is largest, in the order of CANDIDATES at a tie. Fails with the
# best one's binding rule when no candidate has a positive least slack.
proc sizer::centred {slacks candidates what} {
    set best ""
    foreach candidate $candidates {
        if {$best eq "" || [dict get $slacks $candidate slack] > [dict get $slacks $best slack]} {
            set best $candidate
        }
    }
    if {$best eq "" || [dict get $slacks $best slack] < 0} {
        return -code error [format "infeasible: no %s holds at every corner; the best, %s, misses %s by %.3f V at %s" \
            $what $best [dict get $slacks $best rule] [expr {-[dict get $slacks $best slack]}] [dict get $slacks $best corner]]
    }
    return $best
}

# The largest cascode gate area that the settling target allows at every corner, from the
# settling of the smallest and the largest candidate: a straight line in area at each corner.
# TIMES is {CORNER {small NS large NS}}. Returns {cap UM2 corner C slope NS_PER_UM2}.
proc sizer::area_cap {times small large target} {
    set small_area [expr {[lindex $small 0] * [lindex $small 1]}]
    set large_area [expr {[lindex $large 0] * [lindex $large 1]}]
    if {$large_area <= $small_area} {
        return -code error "the largest cascode candidate, [join $large /] um, is not larger than the smallest"
    }
    set result ""
    dict for {corner pair} $times {
        set slope [expr {([dict get $pair large] - [dict get $pair small]) / ($large_area - $small_area)}]
        if {[dict get $pair small] > $target} {
            return -code error [format "infeasible: even the smallest cascode, %s um, settles in %.3f ns at %s, above the target of %s ns" \
                [join $small /] [dict get $pair small] $corner $target]
        }
        set cap [expr {$slope > 0 ? $small_area + ($target - [dict get $pair small]) / $slope : Inf}]
        if {$result eq "" || $cap < [dict get $result cap]} {
            set result [dict create cap $cap corner $corner slope $slope]
        }
    }
    return $result
}

# reasons that one corner's figures break the rules that every staged size must keep
proc sizer::stage_failures {figures margins limits {skip {}}} {
    set reasons {}
    set headroom [expr {[dict get $figures vds] - [dict get $figures vdsat]}]
    if {$headroom < [dict get $margins headroom_v]} {
        lappend reasons [format "M1 only %.3f V above VDSAT" $headroom]
    }
    set ratio [expr {100.0 * ([dict get $figures ratio] - 1)}]
    if {abs($ratio) > [dict get $margins ratio_pct]} {
        lappend reasons [format "unit %+.2f%% from IREF" $ratio]
    }
    set cascode [expr {[dict get $figures casc_vds] - [dict get $figures casc_vdsat]}]
    if {$cascode < [dict get $margins headroom_v]} {
        lappend reasons [format "cascode only %.3f V above VDSAT" $cascode]
    }
    if {[dict get $figures von] > [dict get $margins switch_von_v]} {
        lappend reasons [format "switch drops %.3f V" [dict get $figures von]]
    }
    if {"overdrive" ni $skip && [dict get $figures overdrive] < [dict get $margins switch_overdrive_v]} {
        lappend reasons [format "switch overdrive %.3f V" [dict get $figures overdrive]]
    }
    set ceiling [expr {[dict get $limits oxide] - [dict get $margins oxide_margin_v]}]
    if {"oxide" ni $skip && [dict get $figures vmax_v] > $ceiling} {
        lappend reasons [format "switch pair %.3f V (%s) above %.3f V" [dict get $figures vmax_v] [dict get $figures vmax_at] $ceiling]
    }
    if {[dict exists $figures settle_ns] && [dict get $figures settle_ns] > [dict get $margins settle_target_ns]} {
        lappend reasons [format "settles in %.3f ns" [dict get $figures settle_ns]]
    }
    if {[dict exists $figures rout_mohm]} {
        set least [expr {[dict get $limits rout] * [dict get $margins rout_factor]}]
        if {[dict get $figures rout_mohm] < $least} {
            lappend reasons [format "rout %.2f Mohm under %g Mohm" [dict get $figures rout_mohm] $least]
        }
    }
    return $reasons
}

# the specification's figures that the later steps hold, from the limits file
proc sizer::stage_limits {limitsfile margins} {
    set limits [dict create \
        oxide [dict get [spice::spec $limitsfile switch_oxide] max] \
        rout [dict get [spice::spec $limitsfile rout] min] \
        settle [dict get [spice::spec $limitsfile settling] max]]
    if {[dict get $margins settle_target_ns] >= [dict get $limits settle]} {
        return -code error "the settling target of [dict get $margins settle_target_ns] ns leaves no margin to the specification's [dict get $limits settle] ns"
    }
    return $limits
}

# figures of SIZES at every corner; empty SIZES keeps the decks' own
proc sizer::stage_point {sessions m1 sizes options} {
    set figures [at_every_corner $sessions [list point] [list apply {{m1 sizes options handle point} {
        sizer::stage_evaluate $handle {*}$m1 [sizer::stage_parameters $sizes] {*}$options
    }} $m1 $sizes $options]]
    dict map {corner candidates} $figures {dict get $candidates point}
}

# Steps 3 and 4: the switches, the cascode, VDRV and VCASC, each against its floor and ceiling at
# every corner, then every rule once more with transients on the chosen sizes.
proc sizer::stage {sessions margins limits sizing m1} {
    set sizes [dict get $sizing start]
    set ceiling [expr {[dict get $limits oxide] - [dict get $margins oxide_margin_v]}]
    set headroom [dict get $margins headroom_v]
    set notes {}

    # switches: the narrowest that keeps its drop and M1's headroom at every corner
    set lmin [lindex [dict get $record::kinds nfet_01v8] 1]
    lassign [dict get $margins switch_widths] first last step
    set candidates {}
    for {set index 0} {$first + $index * $step <= $last + 1e-9} {incr index} {
        lappend candidates [list [format %g [expr {$first + $index * $step}]] $lmin]
    }
    progress "switches: up to [llength $candidates] widths at every corner"
    set figures [at_every_corner $sessions $candidates [list sizer::try_size $m1 $sizes switch {0 0}] \
        [list sizer::switch_holds $margins]]
    dict set sizes switch [widest_needed $figures $candidates $margins $limits "switch width" sizer::switch_holds]
    dict set notes switch [dict create candidates $candidates figures $figures]
    progress "switches: [join [dict get $sizes switch] /] um"

    # cascode: gate area capped from the settling of the smallest and the largest candidate
    set candidates [lsort -command sizer::by_area [dict get $margins cascode_sizes]]
    set small [lindex $candidates 0]
    set large [lindex $candidates end]
    progress "cascode: stepping [join $small /] and [join $large /] um at every corner"
    set figures [at_every_corner $sessions [list $small $large] [list sizer::try_size $m1 $sizes cascode {1 0}]]
    set times [dict map {corner pair} $figures {
        dict create small [dict get $pair $small settle_ns] large [dict get $pair $large settle_ns]
    }]
    set cap [area_cap $times $small $large [dict get $margins settle_target_ns]]
    set allowed [lmap candidate $candidates {
        expr {[lindex $candidate 0] * [lindex $candidate 1] <= [dict get $cap cap] + 1e-9 ? $candidate : [continue]}
    }]
    progress [format "cascode: gate area capped at %.2f um2 (%s, %.3f ns per um2)" [dict get $cap cap] [dict get $cap corner] [dict get $cap slope]]
    set checked [at_every_corner $sessions $allowed [list sizer::try_size $m1 $sizes cascode {0 1}]]
    # the switches' overdrive and oxide peaks follow VDRV, which is sized after the cascode
    dict set sizes cascode [first_holding $checked $allowed $margins $limits "cascode under the area cap" {overdrive oxide}]
    dict set notes cascode [dict create candidates $candidates cap $cap times $times small $small large $large \
        large_figures [dict map {corner pair} $figures {dict get $pair $large}]]
    progress "cascode: [join [dict get $sizes cascode] /] um"

    # the last stepped point, which the bias steps predict their peaks from
    set stepped [list [dict replace $sizes cascode $small] [dict map {corner pair} $figures {dict get $pair $small}]]

    # VDRV from the level diode's length, between the switches' overdrive and their peaks
    diode_step $sessions $m1 sizes notes stepped vdrv_level vdrv "VDRV" "level diode" [dict get $margins vdrv_lengths] [dict create \
        overdrive [list values "expr {\[dict get \$values overdrive\] - [dict get $margins switch_overdrive_v]}"] \
        drop [list values "expr {[dict get $margins switch_von_v] - \[dict get \$values von\]}"] \
        oxide [list values "expr {$ceiling - \[dict get \$values predicted_vmax\]}"]]

    # VCASC from its diode's length, between M1's headroom and the switch peaks
    diode_step $sessions $m1 sizes notes stepped vcasc_n vcasc "VCASC" "diode" [dict get $margins vcasc_lengths] [dict create \
        headroom [list values "expr {\[dict get \$values vds\] - \[dict get \$values vdsat\] - $headroom}"] \
        cascode [list values "expr {\[dict get \$values casc_vds\] - \[dict get \$values casc_vdsat\] - $headroom}"] \
        ratio [list values "expr {abs(\[dict get \$values ratio\] - 1) * 100 <= [dict get $margins ratio_pct] ? 1 : -1}"] \
        overdrive [list values "expr {\[dict get \$values overdrive\] - [dict get $margins switch_overdrive_v]}"] \
        drop [list values "expr {[dict get $margins switch_von_v] - \[dict get \$values von\]}"] \
        oxide [list values "expr {$ceiling - \[dict get \$values predicted_vmax\]}"]]

    dict create sizes $sizes notes $notes
}

# One bias diode's step: each of LENGTHS at the diode's width at every corner, the peaks predicted
# from the last stepped point, and the length whose least slack over RULES is largest. ROLE names
# the device in the sizes, NOTE its entry in the notes; SIZES, NOTES and STEPPED are the caller's
# variables, which it updates.
proc sizer::diode_step {sessions m1 sizes_var notes_var stepped_var role note what noun lengths rules} {
    upvar 1 $sizes_var sizes $notes_var notes $stepped_var stepped
    set reference [reference $sessions $m1 $sizes stepped $what]
    set w [lindex [dict get $sizes $role] 0]
    set candidates [lmap length $lengths {list $w $length}]
    progress "$what: [llength $candidates] ${noun}s at every corner"
    set figures [predict_peaks [at_every_corner $sessions $candidates [list sizer::try_size $m1 $sizes $role {0 0}]] $reference]
    set slacks [slacks $figures $rules]
    dict set sizes $role [centred $slacks $candidates "$what $noun"]
    dict set notes $note [dict create candidates $candidates slacks $slacks figures $figures]
    progress "$what: $noun [join [dict get $sizes $role] /] um"
}

# The record's sizes in a deck that gives every size as a number, as the netlists do. With the
# kit's ngbehavior=hsa a size given as a number and the same size from a parameter can model
# differently away from 27 C (1.3 mV of VT in a 1/6 um diode at ss_hot), and sign-off runs numbers.
proc sizer::literal_deck {corner sizing m1 sizes fraction {kitfile ""}} {
    variable staged
    lassign $m1 w l
    foreach role {m1 bias_n} {
        dict set sizing devices $role l $l
    }
    dict set sizing devices m1 w $w
    dict set sizing devices bias_n w [format %g [expr {$w * $fraction}]]
    dict for {role size} $sizes {
        dict set sizing devices $role w [lindex $size 0]
        dict set sizing devices $role l [lindex $size 1]
    }
    set deck "* nascent-sizer size, check of the chosen sizes, [dict get $corner name]\n"
    append deck [kit::header $corner 0 "" $kitfile]
    append deck [conditions::params [dict get $sizing conditions]]
    append deck ".param m1_w=$w m1_l=$l\n"
    append deck [netlist::dac_unit $sizing] [netlist::dac_ref $sizing] [netlist::dac_bias $sizing]
    append deck [handcalc::ratio_circuit [dict get $sizing nodeset]] [step_circuit]
    return $deck
}

# Every rule once more at every corner, on decks with the chosen sizes as numbers, with both steps
# at a finer time step and the output resistance. Returns each corner's figures.
proc sizer::verify {sessions margins limits m1} {
    set figures [stage_point $sessions $m1 {} {1 1 5p}]
    set failed {}
    dict for {corner values} $figures {
        set reasons [stage_failures $values $margins $limits]
        if {[llength $reasons]} {
            lappend failed "$corner: [join $reasons {, }]"
        }
    }
    if {[llength $failed]} {
        return -code error "the chosen switches, cascode and bias fail [join $failed {; }]"
    }
    return $figures
}

# The stepped point of SIZES: the last one (the variable STEPPED names) when its sizes are the
# same, or a new one.
proc sizer::reference {sessions m1 sizes stepped what} {
    upvar 1 $stepped last
    if {[lindex $last 0] ne $sizes} {
        progress "$what: stepping at every corner with the sizes so far"
        set last [list $sizes [stage_point $sessions $m1 $sizes {1 0}]]
    }
    lindex $last 1
}

# smaller gate area first, the longer device first at equal area
proc sizer::by_area {a b} {
    set difference [expr {[lindex $a 0] * [lindex $a 1] - [lindex $b 0] * [lindex $b 1]}]
    if {abs($difference) > 1e-9} {
        return [expr {$difference < 0 ? -1 : 1}]
    }
    return [expr {[lindex $b 1] < [lindex $a 1] ? -1 : ([lindex $b 1] > [lindex $a 1])}]
}

# The first candidate, in the order given, with no failure at any corner (op figures alone).
proc sizer::first_holding {figures candidates margins limits what {skip {}}} {
    set last ""
    foreach candidate $candidates {
        set reasons {}
        dict for {corner values} $figures {
            foreach reason [stage_failures [dict get $values $candidate] $margins $limits $skip] {
                lappend reasons "$corner: $reason"
            }
        }
        if {![llength $reasons]} {
            return $candidate
        }
        set last "[join $candidate /] um fails at [lindex $reasons 0]"
    }
    return -code error "infeasible: no $what holds at every corner; the last, $last"
}

# Each candidate's switch peak, predicted from its DC point and the overshoot that the reference
# point shows at its corner: the gate's peak over the gate's DC level, and the same for the drain.
proc sizer::predict_peaks {figures reference} {
    dict map {corner candidates} $figures {
        set point [dict get $reference $corner]
        set gate_over [expr {[dict get $point gate_step] - [dict get $point gate_dc]}]
        set drain_over [expr {[dict get $point drain_step] - [dict get $point drain_dc]}]
        dict map {candidate values} $candidates {
            set gate [expr {[dict get $values gate_dc] + $gate_over}]
            set drain [expr {[dict get $values drain_dc] + $drain_over}]
            dict set values predicted_vmax [expr {max($gate, $drain, [dict get $values vmax_dc])}]
        }
    }
}

# the later steps' part of the sizer's report
proc sizer::stage_report {result} {
    set stage [dict get $result stage]
    set sizes [dict get $stage sizes]
    set notes [dict get $stage notes]
    set corners [dict get $result corners]
    set margins [dict get $result margins]
    set lines {}

    lappend lines "" [format "Switches %s um, cascode %s um, VCASC diode %s um, VDRV level diode %s um" \
        [join [dict get $sizes switch] /] [join [dict get $sizes cascode] /] \
        [join [dict get $sizes vcasc_n] /] [join [dict get $sizes vdrv_level] /]]

    # cascode settling of the smallest and the largest candidate, and the cap
    set cascode [dict get $notes cascode]
    set small [join [dict get $cascode small] /]
    set large [join [dict get $cascode large] /]
    set rows {}
    foreach name $corners {
        set large_figures [dict get $cascode large_figures $name]
        lappend rows [dict create corner $name small [dict get $cascode times $name small] \
            large [dict get $cascode times $name large] \
            reasons [expr {[llength [set reasons [stage_failures $large_figures $margins [dict get $result limits]]]] ? [join $reasons {, }] : "holds"}]]
    }
    lappend lines [rst::table [list corner Corner %s small "Settling, $small um (ns)" %.3f \
        large "Settling, $large um (ns)" %.3f reasons "$large um fails on" %s] $rows]
    set cap [dict get $cascode cap]
    lappend lines [format "Cascode gate area capped at %.2f um2 by %s (%.3f ns per um2 against a target of %s ns)" \
        [dict get $cap cap] [dict get $cap corner] [dict get $cap slope] [dict get $margins settle_target_ns]]

    # least slack of each bias candidate
    foreach {key what} {vdrv "VDRV level diode" vcasc "VCASC diode"} {
        set rows {}
        foreach candidate [dict get $notes $key candidates] {
            set slack [dict get $notes $key slacks $candidate]
            lappend rows [dict create size [join $candidate /] slack [dict get $slack slack] \
                rule [dict get $slack rule] corner [dict get $slack corner]]
        }
        lappend lines [rst::table [list size "$what (um)" %s slack "Least slack (V)" %.3f \
            rule "Binding rule" %s corner Corner %s] $rows]
    }

    # the chosen sizes at every corner
    set rows {}
    foreach name $corners {
        set row [dict get $stage figures $name]
        dict set row corner $name
        dict set row headroom [expr {[dict get $row vds] - [dict get $row vdsat]}]
        lappend rows $row
    }
    lappend lines [rst::table {
        corner    Corner              %s
        headroom  "M1 VDS - VDSAT (V)" %.3f
        vbn       "VBN (V)"           %.3f
        vcasc     "VCASC (V)"         %.3f
        vdrv      "VDRV (V)"          %.3f
        von       "Switch drop (V)"   %.3f
        overdrive "Overdrive (V)"     %.3f
        settle_ns "Settling (ns)"     %.3f
        vmax_v    "Largest pair (V)"  %.3f
        vmax_at   "Where"             %s
        rout_mohm "Rout (Mohm)"       %.1f
    } $rows]
    return $lines
}
