# The sizer: current source M1 at every corner, one ngspice session per corner

set here [file dirname [file normalize [info script]]]
source [file join $here .. spice.tcl]
source [file join $here handcalc.tcl]
source [file join $here netlist.tcl]
source [file join $here design.tcl]
source [file join $here .. match.tcl]
source [file join $here .. rst.tcl]
source [file join $here stage.tcl]
unset here

namespace eval sizer {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable m1 {@m.xu1.xm1.msky130_fd_pr__nfet_g5v0d10v5}
    variable grid 0.005
}

proc sizer::progress {text} {
    puts stderr "size: $text"
}

# The fixed devices (record syntax) read into a sizing dict, with M1 and bias_n as parameters.
# bias_n is M1 at a fraction of its width, so the bias branches keep their share of IREF.
proc sizer::parametric {devices margins {conditions ""}} {
    if {$conditions eq ""} {
        set conditions [conditions::read]
    }
    set text "record 1 kit sky130A\n[record::conditions_line $conditions]\n"
    append text "device m1 nfet_g5v0d10v5 w 1 l 1 nf [dict get $margins m1_fingers]\n"
    append text "device bias_n nfet_g5v0d10v5 w 1 l 1 nf 1\n"
    append text [devices_text $devices]
    set sizing [record::parse $text "assembled with $devices"]
    dict set sizing devices m1 w "{m1_w}"
    dict set sizing devices m1 l "{m1_l}"
    dict set sizing devices bias_n w "{m1_w*[dict get $margins bias_fraction]}"
    dict set sizing devices bias_n l "{m1_l}"
    lassign [staged_parameters $sizing] parameters sizing
    dict set sizing parameters $parameters
    # VBN is left free, because it moves with the candidate M1: started at 1.25 V, a 2.5/3.5 um M1
    # at ss_cold converged with IREF at 1961 V
    dict set sizing nodeset [netlist::nodeset_line [dict create \
        VDRV [dict get $margins nodeset_vdrv_v] VCASC [dict get $margins nodeset_vcasc_v]]]
    return $sizing
}

proc sizer::devices_text {file} {
    if {![file readable $file]} {
        return -code error "device file $file cannot be read"
    }
    set channel [open $file r]
    set text [read $channel]
    close $channel
    foreach line [split $text \n] {
        if {[regexp {^\s*(record|predicted)\M} $line]} {
            return -code error "device file $file: '$line' belongs to the record, not to the fixed devices"
        }
        if {[regexp {^\s*device\s+(m1|bias_n)\M} $line]} {
            return -code error "device file $file: the sizer sizes [lindex $line 1] itself"
        }
    }
    return $text
}

# Copies of M1 for the Monte Carlo check, each with its gate at VBN and its drain held by a
# VCVS at the unit's own M1 drain voltage, so every copy sits at the unit's operating point.
proc sizer::copies {sizing copies} {
    set text ".subckt m1_copy D VBN VSS\n"
    append text [netlist::device $sizing M1 m1 "D VBN VSS VSS"] \n
    append text ".ends m1_copy\n"
    for {set copy 1} {$copy <= $copies} {incr copy} {
        append text "XC$copy dc$copy IREF 0 m1_copy\nEC$copy ec$copy 0 xu1.n1 0 1\nVC$copy ec$copy dc$copy 0\n"
    }
    return $text
}

# The seed of one corner's Monte Carlo: the margins' seed plus the corner's place in the limits
# file, counted from 0, so that every corner draws its own copies and the first corner keeps the
# margins' seed.
proc sizer::corner_seed {margins corners name} {
    set names [lmap corner $corners {dict get $corner name}]
    set place [lsearch -exact $names $name]
    if {$place < 0} {
        return -code error "no corner '$name' among [join $names {, }]"
    }
    expr {[dict get $margins seed] + $place}
}

# One corner's deck: the reference slot, the bias and one unit with OUTP at AVDD - 0.3 V, and
# the Monte Carlo copies, on the corner's _mm section, drawing with SEED. With FIT, the matching
# fit's devices come first, straight after the header as in nascent-sizer match, so that they take
# the first draws of the seed whatever the number of copies.
proc sizer::deck {corner margins sizing seed {kitfile ""} {fit 0}} {
    set deck "* nascent-sizer size, [dict get $corner name]\n"
    append deck [kit::header $corner 1 $seed $kitfile]
    append deck [conditions::params [dict get $sizing conditions]]
    if {$fit} {
        append deck [match::circuit [dict get $margins fit_sizes] [dict get $margins fit_copies]]
    }
    append deck ".param m1_w=4 m1_l=4\n" [dict get $sizing parameters]
    append deck [netlist::dac_unit $sizing] [netlist::dac_ref $sizing] [netlist::dac_bias $sizing]
    append deck [handcalc::ratio_circuit [dict get $sizing nodeset]]
    append deck [copies $sizing [dict get $margins confirm_copies]]
    return $deck
}

# the corner that carries the matching fit: the first of process tt
proc sizer::typical {corners} {
    foreach corner $corners {
        if {[dict get $corner process] eq "tt"} {
            return [dict get $corner name]
        }
    }
    return [dict get [lindex $corners 0] name]
}

# The matching fit from the draws of one operating point. It must be the session's first analysis,
# so that the _mm section's own MC_MM_SWITCH=1 holds without a reset.
proc sizer::fit {handle margins} {
    set sizes [dict get $margins fit_sizes]
    set copies [dict get $margins fit_copies]
    set lines [ngspice::ask $handle "op\n[match::commands $sizes $copies]"]
    match::fit [match::draws $lines $sizes $copies]
}

# A candidate too small to carry IREF drives the ideal reference's node above the supply. When a
# failed analysis left only that node outside the rails, this returns its reading, and the search
# counts the candidate as failing; any other node outside the rails stops the run as before
# (review case R12).
proc sizer::above_supply {handle message options} {
    if {[dict get $options -errorcode] ne {NGSPICE FAILED}
            || ![regexp {operating point outside the rails in (\S+\.raw):} $message -> raw]} {
        return ""
    }
    lassign [dict get $ngspice::sessions($handle) rails] low high
    if {[catch {rails::check [rails::read_raw $raw] $low $high} result]} {
        return ""
    }
    set outside [dict get $result outside]
    if {![llength $outside] || [lsort -unique [lmap entry $outside {lindex $entry 0}]] ne {iref}} {
        return ""
    }
    lassign [lindex $outside 0] node value
    return [format "VBN at %.3f V, above the supply of %s V" $value $high]
}

# operating point of M1 in the unit at W and L, mismatch off
proc sizer::evaluate {handle w l} {
    variable m1
    set code [catch {ngspice::ask $handle [join [list \
        "alterparam m1_w=$w" "alterparam m1_l=$l" "alterparam mc_mm_switch=0" reset op \
        "let gm_id = $m1\[gm\] / $m1\[id\]" "let vds = $m1\[vds\]" "let vdsat = $m1\[vdsat\]" \
        "let ratio = $m1\[id\] / @iref\[dc\]" "print gm_id vds vdsat ratio"] \n]} lines options]
    if {$code} {
        set outside [above_supply $handle $lines $options]
        if {$outside eq ""} {
            return -options $options $lines
        }
        return [dict create outside $outside]
    }
    set figures [ngspice::figures $lines]
    foreach name {gm_id vds vdsat ratio} {
        if {![dict exists $figures $name]} {
            return -code error "the operating point at $w/$l um printed no $name"
        }
    }
    return [dict filter $figures key gm_id vds vdsat ratio]
}

# the current of every copy at W and L with mismatch on
proc sizer::sample {handle w l copies} {
    set commands [list "alterparam m1_w=$w" "alterparam m1_l=$l" "alterparam mc_mm_switch=1" reset op]
    for {set copy 1} {$copy <= $copies} {incr copy} {
        lappend commands "print i(VC$copy)"
    }
    set figures [ngspice::figures [ngspice::ask $handle [join $commands \n]]]
    set currents {}
    for {set copy 1} {$copy <= $copies} {incr copy} {
        if {![dict exists $figures i(vc$copy)]} {
            return -code error "the Monte Carlo run printed no current for copy $copy"
        }
        lappend currents [dict get $figures i(vc$copy)]
    }
    return $currents
}

proc sizer::predicted_sigma {gm_id avt w l} {
    expr {100.0 * $gm_id * $avt * 1e-3 / sqrt($w * $l)}
}

# Reasons that M1 at W and L fails at one corner, empty when it holds there.
proc sizer::failures {figures margins avt w l} {
    if {[dict exists $figures outside]} {
        return [list "[dict get $figures outside], so it cannot carry IREF"]
    }
    set reasons {}
    set sigma [predicted_sigma [dict get $figures gm_id] $avt $w $l]
    if {$sigma > [dict get $margins sigma_target_pct]} {
        lappend reasons [format "sigma %.3f%% above %s%%" $sigma [dict get $margins sigma_target_pct]]
    }
    set headroom [expr {[dict get $figures vds] - [dict get $figures vdsat]}]
    if {$headroom < [dict get $margins headroom_v]} {
        lappend reasons [format "VDS %.3f V only %.4f V above VDSAT, under %s V" \
            [dict get $figures vds] $headroom [dict get $margins headroom_v]]
    }
    set ratio [expr {100.0 * ([dict get $figures ratio] - 1)}]
    if {abs($ratio) > [dict get $margins ratio_pct]} {
        lappend reasons [format "unit %+.2f%% from IREF, outside %s%%" $ratio [dict get $margins ratio_pct]]
    }
    return $reasons
}

# every (W L) of the design's grid, smallest area first and the longer of two equal areas first
proc sizer::candidates {margins} {
    variable grid
    lassign [dict get $margins m1_widths] first last step
    set fingers [dict get $margins m1_fingers]
    lassign [dict get $record::kinds nfet_g5v0d10v5] wmin lmin
    set list {}
    foreach l [dict get $margins m1_lengths] {
        for {set index 0} {$first + $index * $step <= $last + 1e-9} {incr index} {
            set w [expr {$first + $index * $step}]
            foreach {value name minimum} [list [expr {double($w) / $fingers}] "M1 fingers" $wmin \
                    $l "M1" $lmin [expr {$w * [dict get $margins bias_fraction]}] "bias_n" $wmin] {
                set where [format "%s of %g um at W = %g, L = %g um" $name $value $w $l]
                if {abs($value / $grid - round($value / $grid)) > 1e-6} {
                    return -code error "the design grid gives $where, off the kit's $grid um grid"
                }
                if {$value < $minimum - 1e-9} {
                    return -code error "the design grid gives $where, below the kit's minimum of $minimum um"
                }
            }
            lappend list [list [format %g $w] [format %g $l]]
        }
    }
    return [lsort -command [list apply {{a b} {
        set difference [expr {[lindex $a 0] * [lindex $a 1] - [lindex $b 0] * [lindex $b 1]}]
        if {abs($difference) > 1e-9} {
            return [expr {$difference < 0 ? -1 : 1}]
        }
        return [expr {[lindex $b 1] < [lindex $a 1] ? -1 : ([lindex $b 1] > [lindex $a 1])}]
    }}] $list]
}

# Whether a measured sigma confirms its prediction: their ratio inside BAND (low high).
proc sizer::confirmed {predicted measured band} {
    lassign $band low high
    if {$predicted <= 0} {
        return -code error "predicted sigma $predicted is not positive"
    }
    set ratio [expr {$measured / $predicted}]
    expr {$ratio >= $low && $ratio <= $high}
}

# The corners pooled: the square root of the measured variances summed over the corners, over the
# predicted variances summed likewise. PAIRS holds one {predicted measured} sigma per corner.
proc sizer::pooled {pairs} {
    if {![llength $pairs]} {
        return -code error "no corners to pool"
    }
    set measured 0.0
    set predicted 0.0
    foreach pair $pairs {
        if {[llength $pair] != 2 || ![string is double -strict [lindex $pair 0]] || ![string is double -strict [lindex $pair 1]]} {
            return -code error "a corner's sigmas '$pair' are not two numbers"
        }
        lassign $pair p m
        if {$p <= 0} {
            return -code error "predicted sigma $p is not positive"
        }
        if {$m < 0} {
            return -code error "measured sigma $m is negative"
        }
        set predicted [expr {$predicted + $p * $p}]
        set measured [expr {$measured + $m * $m}]
    }
    expr {sqrt($measured / $predicted)}
}

# Judges the Monte Carlo against the prediction: each corner's ratio inside confirm_band and the
# pooled ratio inside confirm_pooled_band. SIGMAS is a dict of corner to {predicted measured}.
# Returns the pooled ratio; fails naming every corner outside and the pooled ratio if outside.
proc sizer::judge_confirm {sigmas margins} {
    set outside {}
    dict for {name pair} $sigmas {
        lassign $pair predicted measured
        if {![confirmed $predicted $measured [dict get $margins confirm_band]]} {
            lappend outside [format "%s measured %.3f%% against %.3f%% predicted" $name $measured $predicted]
        }
    }
    set pooled [pooled [dict values $sigmas]]
    set reasons {}
    if {[llength $outside]} {
        lappend reasons "the Monte Carlo spread lies outside [join [dict get $margins confirm_band] { ... }] of the prediction at [join $outside {; }]"
    }
    lassign [dict get $margins confirm_pooled_band] low high
    if {$pooled < $low || $pooled > $high} {
        lappend reasons [format "the Monte Carlo spread pooled over %d corners is %.3f of the prediction, outside %s ... %s" \
            [dict size $sigmas] $pooled $low $high]
    }
    if {[llength $reasons]} {
        return -code error [join $reasons "; and "]
    }
    return $pooled
}

# least gate area that gives the target at GM_ID, in um2
proc sizer::least_area {gm_id avt sigma_pct} {
    expr {($gm_id * $avt * 1e-3 * 100.0 / $sigma_pct) ** 2}
}

# the largest candidate of the design grid
proc sizer::largest {margins} {
    set list [lmap candidate [candidates $margins] {concat $candidate [expr [join $candidate *]]}]
    lrange [lindex [lsort -real -index 2 $list] end] 0 1
}

# Fails if even the largest candidate misses the sigma target at some corner: a wider or longer
# device than any of the grid would be needed.
proc sizer::feasible {figures margins avt largest} {
    dict for {name values} $figures {
        if {[dict exists $values outside]} {
            return -code error "infeasible: even the largest M1 of the design grid, [join $largest /] um, has [dict get $values outside] at $name"
        }
        set sigma [predicted_sigma [dict get $values gm_id] $avt {*}$largest]
        if {$sigma > [dict get $margins sigma_target_pct]} {
            return -code error [format "infeasible: even the largest M1 of the design grid, %s um, predicts sigma %.3f%% at %s, above the target of %s%%" \
                [join $largest /] $sigma $name [dict get $margins sigma_target_pct]]
        }
    }
}

# The smallest candidate of the design grid that holds at every corner. EVALUATE is called with a
# session, W and L and returns the figures of that corner.
#
# Each analysis takes the next corner of a candidate that has not run there, in an order that puts
# the corners that failed last first, and the candidates run ahead of the first undecided one, so
# that a candidate that fails usually costs one analysis and both jobs stay busy. A candidate fails
# at its first failing corner and holds once it has run at every corner, so the choice does not
# depend on the order in which the analyses end.
proc sizer::search {sessions margins avt typical {evaluate sizer::evaluate}} {
    variable Search
    # the typical session also carries the fit's devices, so it is the slowest to reset
    set order [concat [lsearch -all -inline -not -exact [dict keys $sessions] $typical] [list $typical]]
    set list [candidates $margins]
    set status {}
    set running {}
    for {set index 0} {$index < [llength $list]} {incr index} {
        dict set status $index open
        dict set running $index {}
    }
    set Search [dict create list $list order $order sessions $sessions margins $margins avt $avt \
        evaluate $evaluate first 0 status $status figures {} running $running \
        ahead [expr {2 * $ngspice::jobs}] evaluated 0]
    ngspice::pool sizer::next_analysis sizer::analysed

    set first [dict get $Search first]
    set list [dict get $Search list]
    if {$first >= [llength $list]} {
        return -code error "infeasible: none of the [llength $list] candidates of the design grid holds at every corner"
    }
    lassign [lindex $list $first] w l
    progress "$w/$l um holds at every corner"
    dict create w $w l $l table [dict get $Search figures $first] \
        evaluated [dict get $Search evaluated] tried [expr {$first + 1}]
}

# the next analysis of the search, or nothing while every useful one waits for a session
proc sizer::next_analysis {} {
    variable Search
    set first [dict get $Search first]
    set list [dict get $Search list]
    if {$first >= [llength $list] || [dict get $Search status $first] eq "holds"} {
        return {}
    }
    set busy [concat {*}[dict values [dict get $Search running]]]
    set last [expr {min([llength $list], $first + [dict get $Search ahead]) - 1}]

    # candidates with nothing running first, then those that could run at one more corner
    foreach idle {1 0} {
        for {set index $first} {$index <= $last} {incr index} {
            if {[dict get $Search status $index] ne "open"} {
                continue
            }
            set running [dict get $Search running $index]
            if {$idle && [llength $running]} {
                continue
            }
            foreach corner [dict get $Search order] {
                if {[dict exists $Search figures $index $corner] || $corner in $busy} {
                    continue
                }
                dict lappend Search running $index $corner
                lassign [lindex $list $index] w l
                set command [list {*}[dict get $Search evaluate] [dict get $Search sessions $corner] $w $l]
                return [list [list $index $corner] $command]
            }
        }
    }
    return {}
}

proc sizer::analysed {job figures} {
    variable Search
    lassign $job index corner
    dict incr Search evaluated
    set running [dict get $Search running $index]
    dict set Search running $index [lsearch -all -inline -not -exact $running $corner]
    dict set Search figures $index $corner $figures
    if {[dict get $Search status $index] ne "open"} {
        return
    }
    lassign [lindex [dict get $Search list] $index] w l
    set reasons [failures $figures [dict get $Search margins] [dict get $Search avt] $w $l]
    if {[llength $reasons]} {
        dict set Search status $index fails
        progress "$w/$l um fails at $corner: [join $reasons {, }]"
        set order [dict get $Search order]
        dict set Search order [concat [list $corner] [lsearch -all -inline -not -exact $order $corner]]
    } elseif {[dict size [dict get $Search figures $index]] == [dict size [dict get $Search sessions]]} {
        dict set Search status $index holds
    }
    set first [dict get $Search first]
    while {$first < [llength [dict get $Search list]] && [dict get $Search status $first] eq "fails"} {
        incr first
    }
    dict set Search first $first
}

# Monte Carlo of the copies at every corner, each with its own seed, against each corner's
# prediction and pooled. Returns the measured sigma of each corner and the pooled ratio.
proc sizer::confirm {sessions margins chosen avt} {
    set tasks {}
    set copies [dict get $margins confirm_copies]
    dict for {name handle} $sessions {
        dict set tasks $name [list sizer::sample $handle [dict get $chosen w] [dict get $chosen l] $copies]
    }
    set samples [ngspice::parallel $tasks]
    set measured {}
    set sigmas {}
    dict for {name currents} $samples {
        set sigma [expr {100.0 * [match::deviation $currents] / [match::mean $currents]}]
        set predicted [predicted_sigma [dict get $chosen table $name gm_id] $avt [dict get $chosen w] [dict get $chosen l]]
        dict set measured $name $sigma
        dict set sigmas $name [list $predicted $sigma]
    }
    list $measured [judge_confirm $sigmas $margins]
}

# Runs the whole sizing and returns its result; writes nothing.
proc sizer::size {limits margins_file devices_file work {kitfile ""} {conditions_file ""}} {
    set corners [spice::corners $limits]
    set margins [design::read $margins_file $limits]
    set conditions [conditions::read $conditions_file]
    set sizing [parametric $devices_file $margins $conditions]
    set model [kit::avt nfet_g5v0d10v5]
    set limit_figures [stage_limits $limits $margins]
    ngspice::reset_counts

    set sessions {}
    set code [catch {
        set typical [typical $corners]
        set tasks {}
        foreach corner $corners {
            set name [dict get $corner name]
            dict set tasks $name [list ngspice::open_session $name [file join $work $name] [deck $corner $margins $sizing [corner_seed $margins $corners $name] \
                $kitfile [expr {$name eq $typical}]] [rails::of $corner]]
        }
        progress "loading [llength $corners] corners, $ngspice::jobs at a time"
        set sessions [ngspice::parallel $tasks]

        # the fit runs beside the largest candidate's analyses of the other corners
        set largest [largest $margins]
        progress "matching fit at $typical, and the largest candidate [join $largest /] um at every corner"
        set tasks {}
        dict for {name handle} $sessions {
            if {$name eq $typical} {
                dict set tasks $name [list apply {{handle margins w l} {
                    list [sizer::fit $handle $margins] [sizer::evaluate $handle $w $l]
                }} $handle $margins {*}$largest]
            } else {
                dict set tasks $name [list sizer::evaluate $handle {*}$largest]
            }
        }
        set figures [ngspice::parallel $tasks]
        lassign [dict get $figures $typical] fit typical_figures
        dict set figures $typical $typical_figures
        match::judge $fit $model [dict get $margins fit_tolerance_pct]
        set avt [dict get $fit avt_mv_um]
        feasible $figures $margins $avt $largest

        set chosen [search $sessions $margins $avt $typical]
        progress "Monte Carlo of [dict get $margins confirm_copies] copies at every corner"
        lassign [confirm $sessions $margins $chosen $avt] measured pooled
        dict set chosen measured $measured
        dict set chosen pooled $pooled

        # the later steps load each corner once more, without the copies and the fit's devices
        ngspice::close_all
        set tasks {}
        foreach corner $corners {
            set name [dict get $corner name]
            dict set tasks $name [list ngspice::open_session "$name, later steps" [file join $work $name stage] [stage_deck $corner $sizing $kitfile] [rails::of $corner]]
        }
        progress "loading [llength $corners] corners for the switches, cascode and bias"
        set stage_sessions [ngspice::parallel $tasks]
        set m1 [list [dict get $chosen w] [dict get $chosen l]]
        dict set chosen stage [stage $stage_sessions $margins $limit_figures $sizing $m1]

        ngspice::close_all
        set tasks {}
        foreach corner $corners {
            set name [dict get $corner name]
            dict set tasks $name [list ngspice::open_session "$name, check" [file join $work $name check] \
                [literal_deck $corner $sizing $m1 [dict get $chosen stage sizes] [dict get $margins bias_fraction] $kitfile] [rails::of $corner]]
        }
        progress "checking the chosen sizes at every corner"
        dict set chosen stage figures [verify [ngspice::parallel $tasks] $margins $limit_figures $m1]
    } message options]
    ngspice::close_all
    if {$code} {
        return -options $options $message
    }
    dict set chosen fit $fit
    dict set chosen model_avt $model
    dict set chosen loads $ngspice::loads
    dict set chosen analyses $ngspice::analyses
    dict set chosen corners [lmap corner $corners {dict get $corner name}]
    dict set chosen margins $margins
    dict set chosen conditions $conditions
    dict set chosen typical $typical
    dict set chosen limits $limit_figures
    if {$ngspice::mode eq "pipe" && $ngspice::loads != 3 * [llength $corners]} {
        return -code error "the sessions loaded the models $ngspice::loads times for [llength $corners] corners and three decks"
    }
    return [summary $chosen]
}

# The sizing record: M1 and bias_n as sized, the fixed devices as they stand, the figures per corner.
proc sizer::record_text {result limits margins_file devices_file {conditions_file ""}} {
    if {$conditions_file eq ""} {
        set conditions_file $conditions::default
    }
    set margins [dict get $result margins]
    set w [dict get $result w]
    set l [dict get $result l]
    set fit [dict get $result fit]
    set bias_w [format %g [expr {$w * [dict get $margins bias_fraction]}]]
    set text "# Written by nascent-sizer size from [spice::relative $limits], [spice::relative $conditions_file], [spice::relative $margins_file] and [spice::relative $devices_file]; do not edit\n"
    append text "record 1 kit sky130A\n"
    append text "[record::conditions_line [dict get $result conditions]]\n\n"
    append text "# current source, and the bias branch that copies it at [dict get $margins bias_fraction] of its width\n"
    append text "device m1     nfet_g5v0d10v5 w $w l $l nf [dict get $margins m1_fingers]\n"
    append text "device bias_n nfet_g5v0d10v5 w $bias_w l $l nf 1\n\n"
    append text "# the other devices as [spice::relative $devices_file] gives them, with the switch, the cascode and the\n"
    append text "# diodes that set VCASC and VDRV as sized\n"
    set channel [open $devices_file r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    set start [lsearch -exact $lines ""]
    set sizes [dict get $result stage sizes]
    foreach line [lrange $lines [expr {$start + 1}] end] {
        if {[regexp {^\s*device\s+(\S+)\s+(\S+)} $line -> role kind] && [dict exists $sizes $role]} {
            lassign [dict get $sizes $role] w l
            set nf 1
            regexp {\mnf\s+(\S+)} $line -> nf
            set line [format "device %-11s %-14s w %-4s l %-4s nf %s" $role $kind $w $l $nf]
        }
        append text $line \n
    }
    append text \n
    append text [format "# matching fit at %s: A_VT %.3f mV um from %d draws (the kit's model: %.3f mV um)\n" \
        [dict get $result typical] [dict get $fit avt_mv_um] \
        [expr {[llength [dict get $margins fit_sizes]] * [dict get $margins fit_copies]}] [dict get $result model_avt]]
    append text [format "# Monte Carlo: each corner draws with seed %d plus its place in the limits file (from 0); measured\n" \
        [dict get $margins seed]]
    append text [format "# over predicted sigma, pooled over the corners: %.3f, within %s ... %s\n" \
        [dict get $result pooled] {*}[dict get $margins confirm_pooled_band]]
    append text "# per corner: gm/I of M1 (1/V), sigma(I)/I predicted and from [dict get $margins confirm_copies] Monte Carlo copies (%),\n"
    append text "# M1's VDS and VDSAT (V), one unit's current over IREF with OUTP at AVDD - 0.3 V\n"
    foreach name [dict get $result corners] {
        set row [dict get $result rows $name]
        append text [format "predicted %-7s gm_id %.3f sigma_pct %.3f mc_sigma_pct %.3f vds %.3f vdsat %.3f ratio %.4f\n" \
            $name [dict get $row gm_id] [dict get $row sigma_pct] [dict get $row mc_sigma_pct] \
            [dict get $row vds] [dict get $row vdsat] [dict get $row ratio]]
    }
    append text "# with the switches, cascode and bias as sized: M1's VDS over VDSAT, VBN, VCASC and VDRV (V), the on\n"
    append text "# switch's drop and overdrive (V), one unit stepping into a fifteenth of the load: settling (ns) and\n"
    append text "# the largest switch pair in DC and through both steps (V), and a unit's rout at AVDD - 0.3 V (Mohm)\n"
    foreach name [dict get $result corners] {
        set row [dict get $result stage figures $name]
        append text [format "predicted %-7s headroom %.3f vbn %.3f vcasc %.3f vdrv %.3f von %.3f overdrive %.3f settle_ns %.3f vmax_v %.3f rout_mohm %.1f\n" \
            $name [expr {[dict get $row vds] - [dict get $row vdsat]}] [dict get $row vbn] [dict get $row vcasc] \
            [dict get $row vdrv] [dict get $row von] [dict get $row overdrive] [dict get $row settle_ns] \
            [dict get $row vmax_v] [dict get $row rout_mohm]]
    }
    append text "# the same point's currents from AVDD (uA): the bias's branches through the mirror's diode,\n"
    append text "# into VCASC, into the follower's gate and through the VDRV follower, and the keep-alive\n"
    append text "# currents of the unit that is on, on its on and off sides\n"
    foreach name [dict get $result corners] {
        set row [dict get $result stage figures $name]
        append text [format "predicted %-7s i_mirror_ua %.3f i_vcasc_ua %.3f i_vgate_ua %.3f i_follower_ua %.3f keep_on_ua %.3f keep_off_ua %.3f\n" \
            $name [dict get $row i_mirror_ua] [dict get $row i_vcasc_ua] [dict get $row i_vgate_ua] \
            [dict get $row i_follower_ua] [dict get $row keep_on_ua] [dict get $row keep_off_ua]]
    }
    return $text
}

# rows of figures per corner, the binding corner and the area over the least area at its gm/I
proc sizer::summary {result} {
    set margins [dict get $result margins]
    set w [dict get $result w]
    set l [dict get $result l]
    set avt [dict get $result fit avt_mv_um]
    set rows {}
    set binding ""
    set worst -1
    foreach name [dict get $result corners] {
        set figures [dict get $result table $name]
        set sigma [predicted_sigma [dict get $figures gm_id] $avt $w $l]
        dict set rows $name [dict create gm_id [dict get $figures gm_id] sigma_pct $sigma \
            mc_sigma_pct [dict get $result measured $name] vds [dict get $figures vds] \
            vdsat [dict get $figures vdsat] ratio [dict get $figures ratio]]
        if {$sigma > $worst} {
            set worst $sigma
            set binding $name
        }
    }
    set least [least_area [dict get $rows $binding gm_id] $avt [dict get $margins sigma_target_pct]]
    dict set result rows $rows
    dict set result binding $binding
    dict set result least_area $least
    dict set result area_ratio [expr {$w * $l / $least}]
    return $result
}

proc sizer::report {result} {
    set margins [dict get $result margins]
    set w [dict get $result w]
    set l [dict get $result l]
    set lines [list [format "M1 %s/%s um, %g um2 in %d fingers" $w $l [expr {$w * $l}] [dict get $margins m1_fingers]]]
    set columns {
        corner    Corner               %s
        gm_id     "gm/I (1/V)"         %.3f
        sigma_pct "Predicted sigma (%)" %.3f
        mc_sigma_pct "Monte Carlo sigma (%)" %.3f
        vds       "VDS (V)"            %.3f
        vdsat     "VDSAT (V)"          %.3f
        headroom  "VDS - VDSAT (V)"    %.3f
        ratio     "Unit / IREF"        %.4f
    }
    set table {}
    foreach name [dict get $result corners] {
        set row [dict get $result rows $name]
        dict set row corner $name
        dict set row headroom [expr {[dict get $row vds] - [dict get $row vdsat]}]
        lappend table $row
    }
    lappend lines [rst::table $columns $table]
    set binding [dict get $result binding]
    lappend lines [format "Binding corner for sigma: %s, %.3f%% predicted against the target of %s%%" \
        $binding [dict get $result rows $binding sigma_pct] [dict get $margins sigma_target_pct]]
    lappend lines [format "Least area for %s%% at %s's gm/I: %.2f um2, so the chosen area is %.2f times the Pelgrom bound" \
        [dict get $margins sigma_target_pct] $binding [dict get $result least_area] [dict get $result area_ratio]]
    set fit [dict get $result fit]
    lappend lines [format "A_VT %.3f mV um fitted at %s, %.1f%% from the kit's model (%.3f mV um)" \
        [dict get $fit avt_mv_um] [dict get $result typical] \
        [expr {100.0 * ([dict get $fit avt_mv_um] - [dict get $result model_avt]) / [dict get $result model_avt]}] \
        [dict get $result model_avt]]
    set ratios [lmap name [dict get $result corners] {
        expr {[dict get $result rows $name mc_sigma_pct] / [dict get $result rows $name sigma_pct]}
    }]
    lappend lines [format "Monte Carlo over prediction: %.3f to %.3f at the corners (band %s ... %s), pooled %.3f (band %s ... %s)" \
        [tcl::mathfunc::min {*}$ratios] [tcl::mathfunc::max {*}$ratios] {*}[dict get $margins confirm_band] \
        [dict get $result pooled] {*}[dict get $margins confirm_pooled_band]]
    lappend lines "Candidates tried: [dict get $result tried], in [dict get $result evaluated] analyses; [dict get $result analyses] analyses in all"
    lappend lines {*}[stage_report $result]
    lappend lines "Model loads: [dict get $result loads] for [llength [dict get $result corners]] corners"
    return [join $lines \n]
}

# writes TEXT to PATH through a temporary file, after the record reader has taken it
proc sizer::write_record {text path} {
    set temporary $path.tmp
    set channel [open $temporary w]
    puts -nonewline $channel $text
    close $channel
    if {[catch {record::read $temporary} message options]} {
        file delete $temporary
        return -options $options $message
    }
    file rename -force $temporary $path
    return $path
}
