# The sizer: design margins, the checks of a candidate, the search and the generated record
# needs: schematic

source [file join $::root lib dac sizer.tcl]
source [file join $::root tests schematic.tcl]

set limits [file join $::root signoff dac.limits.toml]
set margins_file [file join $::root design margins.tcl]
set devices_file [file join $::root design devices.tcl]
set margins [design::read $margins_file $limits]
set work [makeDirectory sizer_work]
set command [file join $::root bin nascent-sizer]

proc case {name} {
    file join $::root tests cases $name
}

# runs the size command and returns its exit code, its output and whether OUT kept its old text
proc size_fails {out args} {
    set channel [open $out w]
    puts -nonewline $channel "earlier record\n"
    close $channel
    set code [catch {exec tclsh $::command size --out $out --work [file join $::work [file rootname [file tail $out]]] {*}$args 2>@1} output]
    set channel [open $out r]
    set kept [expr {[read $channel] eq "earlier record\n"}]
    close $channel
    list $code $output $kept
}

# figures of one corner that meet every margin of design/margins.tcl with a little room
set good {gm_id 4.0 vds 0.60 vdsat 0.45 ratio 1.005}

# design margins

test margins-read "the design's margins read, with the sigma and settling targets from their rows" -body {
    list [format %.4f [dict get $margins sigma_target_pct]] [format %.3f [dict get $margins settle_target_ns]] \
        [dict get $margins confirm_band] [llength [dict get $margins fit_sizes]]
} -result {0.8998 1.800 {0.75 1.3} 3}

# a limits file whose unit_mismatch and settling rows are twice the present ones
test margins-follow-rows "the targets move with the rows of another limits file" -body {
    set text [read [set channel [open $limits r]]]
    close $channel
    set text [string map {"max = 1.1\n" "max = 2.2\n" "max = 2.5\n" "max = 5.0\n"} $text]
    set other [makeFile $text limits_rows_doubled.toml $work]
    set moved [design::read $margins_file $other]
    list [format %.4f [dict get $moved sigma_target_pct]] [format %.3f [dict get $moved settle_target_ns]]
} -result {1.7996 3.600}

test margins-fraction-whole "a fraction of 1 or more of its row fails" -body {
    design::read [case margins_fraction_whole.tcl]
} -returnCodes error -match glob -result {*sigma_fraction must lie below 1*}

test margins-row-missing "a limits file without the row that a target follows fails" -body {
    set text [read [set channel [open $limits r]]]
    close $channel
    regsub {name = "settling"} $text {name = "settling_other"} text
    design::read $margins_file [makeFile $text limits_no_settling.toml $work]
} -returnCodes error -match glob -result {*settling*}

test margins-garbled "a key with two values fails" -body {
    design::read [case margins_garbled.tcl]
} -returnCodes error -match glob -result {*line *, 'headroom_v        0.1 0.2', is not a key and one value}

test margins-unknown-key "an unknown key fails" -body {
    design::read [case margins_unknown_key.tcl]
} -returnCodes error -match glob -result {*unknown key 'sigma_goal'}

test margins-missing-key "a missing key fails" -body {
    design::read [case margins_missing_key.tcl]
} -returnCodes error -match glob -result {*'ratio_pct' is missing}

test margins-band "a confirmation band that does not hold 1 fails" -body {
    design::read [case margins_band_without_one.tcl]
} -returnCodes error -match glob -result {*confirm_band must hold 1*}

test margins-duplicate-key "a key given twice fails" -body {
    design::read [case margins_duplicate_key.tcl]
} -returnCodes error -match glob -result {*'seed' is given twice}

test margins-widths-reversed "widths that run downwards fail" -body {
    design::read [case margins_widths_reversed.tcl]
} -returnCodes error -match glob -result {*m1_widths runs from 12 down to 2}

test margins-missing-file "a missing margins file fails" -body {
    design::read [case no_such_margins.tcl]
} -returnCodes error -match glob -result {*cannot be read}

# candidates

test candidates-order "candidates run from the smallest area, the longer first at equal area" -body {
    set list [sizer::candidates [dict merge $margins {m1_lengths {3 4} m1_widths {3 4 0.5}}]]
} -result {{3 3} {3.5 3} {3 4} {4 3} {3.5 4} {4 4}}

test candidates-off-grid "a design grid off the kit's grid fails" -body {
    sizer::candidates [design::read [case margins_off_grid.tcl]]
} -returnCodes error -result {the design grid gives M1 fingers of 1.1665 um at W = 2.333, L = 3 um, off the kit's 0.005 um grid}

test candidates-below-minimum "a design grid below the kit's minimum width fails" -body {
    sizer::candidates [design::read [case margins_below_minimum.tcl]]
} -returnCodes error -result {the design grid gives bias_n of 0.25 um at W = 1, L = 3 um, below the kit's minimum of 0.42 um}

# the checks of one corner, each just past its margin and just inside it

proc sigma_figures {sigma w l} {
    # gm/I that predicts SIGMA percent at W and L with A_VT 8 mV um
    dict replace $::good gm_id [expr {$sigma / 100.0 * sqrt($w * $l) / 8e-3}]
}

test failures-none "figures inside every margin pass" -body {
    sizer::failures $good $margins 8 7.5 3.5
} -result {}

test failures-sigma "a predicted sigma just above the target fails and just under passes" -body {
    set target [dict replace $margins sigma_target_pct 0.9]
    list [sizer::failures [sigma_figures 0.901 7.5 3.5] $target 8 7.5 3.5] \
        [sizer::failures [sigma_figures 0.899 7.5 3.5] $target 8 7.5 3.5]
} -result {{{sigma 0.901% above 0.9%}} {}}

test failures-headroom "VDS just under VDSAT plus the margin fails and just over passes" -body {
    list [sizer::failures [dict replace $good vds 0.5499] $margins 8 7.5 3.5] \
        [sizer::failures [dict replace $good vds 0.5501] $margins 8 7.5 3.5]
} -result {{{VDS 0.550 V only 0.0999 V above VDSAT, under 0.1 V}} {}}

test failures-ratio "a unit just past 1% from IREF fails on either side" -body {
    list [sizer::failures [dict replace $good ratio 1.0101] $margins 8 7.5 3.5] \
        [sizer::failures [dict replace $good ratio 0.9899] $margins 8 7.5 3.5] \
        [sizer::failures [dict replace $good ratio 1.0099] $margins 8 7.5 3.5] \
        [sizer::failures [dict replace $good ratio 0.9901] $margins 8 7.5 3.5]
} -result {{{unit +1.01% from IREF, outside 1.0%}} {{unit -1.01% from IREF, outside 1.0%}} {} {}}

# the Monte Carlo confirmation, both edges of the band with the spread above and below the prediction

test confirmed-upper-edge "a measured spread just above the band fails and just inside passes" -body {
    list [sizer::confirmed 0.600 0.7806 {0.75 1.3}] [sizer::confirmed 0.600 0.7794 {0.75 1.3}]
} -result {0 1}

test confirmed-lower-edge "a measured spread far below the prediction fails as well" -body {
    list [sizer::confirmed 0.800 0.5992 {0.75 1.3}] [sizer::confirmed 0.800 0.6008 {0.75 1.3}]
} -result {0 1}

test confirmed-zero-prediction "a prediction of zero spread is an error" -body {
    sizer::confirmed 0 0.5 {0.75 1.3}
} -returnCodes error -match glob -result {*not positive}

# the corners pooled: sqrt(sum of measured variances / sum of predicted variances)

# every corner at RATIO of its prediction, with unequal predictions
proc at_ratio {ratio} {
    dict create a [list 0.5 [expr {0.5 * $ratio}]] b [list 0.8 [expr {0.8 * $ratio}]] c [list 0.65 [expr {0.65 * $ratio}]]
}

test pooled-hand "the pooled ratio against a hand calculation" -body {
    # sqrt((0.66^2 + 0.72^2) / (0.6^2 + 0.8^2)) = sqrt(0.954 / 1.0)
    format %.5f [sizer::pooled {{0.6 0.66} {0.8 0.72}}]
} -result 0.97673

test pooled-either-order "corners given in either order give the same pooled ratio" -body {
    list [format %.6f [sizer::pooled {{0.5 0.61} {0.8 0.70} {0.7 0.9}}]] \
        [format %.6f [sizer::pooled {{0.7 0.9} {0.8 0.70} {0.5 0.61}}]]
} -result {1.100757 1.100757}

test pooled-band-lower-edge "a pooled ratio just under the band fails and just inside passes" -body {
    list [catch {sizer::judge_confirm [at_ratio 0.8799] $margins} message] $message \
        [format %.4f [sizer::judge_confirm [at_ratio 0.8801] $margins]]
} -result {1 {the Monte Carlo spread pooled over 3 corners is 0.880 of the prediction, outside 0.88 ... 1.13} 0.8801}

test pooled-band-upper-edge "a pooled ratio just over the band fails and just inside passes" -body {
    list [catch {sizer::judge_confirm [at_ratio 1.1301] $margins} message] $message \
        [format %.4f [sizer::judge_confirm [at_ratio 1.1299] $margins]]
} -result {1 {the Monte Carlo spread pooled over 3 corners is 1.130 of the prediction, outside 0.88 ... 1.13} 1.1299}

test pooled-and-corner "a corner outside its band and the pool outside its band are both named" -body {
    catch {sizer::judge_confirm {a {0.5 0.7} b {0.8 1.0}} $margins} message
    set message
} -result {the Monte Carlo spread lies outside 0.75 ... 1.3 of the prediction at a measured 0.700% against 0.500% predicted; and the Monte Carlo spread pooled over 2 corners is 1.294 of the prediction, outside 0.88 ... 1.13}

test pooled-empty "no corners to pool is an error" -body {
    sizer::pooled {}
} -returnCodes error -result {no corners to pool}

test pooled-garbled "a corner's sigmas that are not two numbers are an error" -body {
    list [catch {sizer::pooled {{0.5 0.6} {0.8 x}}} first] $first [catch {sizer::pooled {{0.5}}} second] $second
} -result {1 {a corner's sigmas '0.8 x' are not two numbers} 1 {a corner's sigmas '0.5' are not two numbers}}

test pooled-zero-prediction "a prediction of zero spread is an error in the pool too" -body {
    sizer::pooled {{0.5 0.6} {0 0.6}}
} -returnCodes error -result {predicted sigma 0 is not positive}

test pooled-negative-measured "a negative measured spread is an error" -body {
    sizer::pooled {{0.5 0.6} {0.7 -0.6}}
} -returnCodes error -result {measured sigma -0.6 is negative}

test pooled-band-holds-one "a pooled band that does not hold 1 fails" -body {
    set channel [open $margins_file r]
    set text [read $channel]
    close $channel
    design::read [makeFile [string map {"confirm_pooled_band {0.88 1.13}" "confirm_pooled_band {1.02 1.13}"} $text] pooled_band.tcl]
} -returnCodes error -match glob -result {*confirm_pooled_band must hold 1 between its edges, not '1.02 1.13'}

# The pooled band is the 95% spread of the logarithm of the pooled ratio when the prediction is
# right: the sampling of the corners' variances, 1/(2 k) with k = corners x (copies - 1), and the
# matching fit's A_VT, whose least-squares weights 1/sqrt(WL) give a relative spread of
# sqrt(sum x^4) / sum x^2 / sqrt(2 (fit_copies - 1)). The band holds those bounds, rounded outward
# to 0.01, and no more.
test pooled-band-from-spread "the margins' pooled band is the 95% bounds of the sampling spread, rounded outward" -body {
    set corners [llength [spice::corners $limits]]
    set copies [dict get $margins confirm_copies]
    set x [lmap size [dict get $margins fit_sizes] {expr {1.0 / sqrt([lindex $size 0] * [lindex $size 1])}}]
    set squares [tcl::mathop::+ {*}[lmap value $x {expr {$value ** 2}}]]
    set fourths [tcl::mathop::+ {*}[lmap value $x {expr {$value ** 4}}]]
    set fit [expr {sqrt($fourths) / $squares / sqrt(2.0 * ([dict get $margins fit_copies] - 1))}]
    set spread [expr {sqrt(1.0 / (2 * $corners * ($copies - 1)) + $fit ** 2)}]
    set low [expr {exp(-1.96 * $spread)}]
    set high [expr {exp(1.96 * $spread)}]
    puts [format "    pooled ratio: fit spread %.4f, sampling %.4f, 95%% bounds %.4f ... %.4f" $fit \
        [expr {sqrt(1.0 / (2 * $corners * ($copies - 1)))}] $low $high]
    lassign [dict get $margins confirm_pooled_band] edge_low edge_high
    list [expr {$edge_low <= $low && $low - $edge_low < 0.01}] [expr {$edge_high >= $high && $edge_high - $high < 0.01}]
} -result {1 1}

# each corner's own seed

test corner-seed-place "each corner draws with the seed plus its place in the limits file" -body {
    set corners [spice::corners $limits]
    list [lmap corner $corners {sizer::corner_seed $margins $corners [dict get $corner name]}] \
        [lmap corner [lreverse $corners] {sizer::corner_seed $margins [lreverse $corners] [dict get $corner name]}]
} -result {{1 2 3 4 5 6 7} {1 2 3 4 5 6 7}}

test corner-seed-unknown "a corner that is not among the corners is an error" -body {
    sizer::corner_seed $margins [spice::corners $limits] nokit_corner
} -returnCodes error -match glob -result {no corner 'nokit_corner' among tt, *}

test corner-seed-in-deck "a corner's deck sets its own seed" -body {
    set corners [spice::corners $limits]
    set sizing [sizer::parametric $devices_file $margins]
    set corner [lindex $corners 3]
    set deck [sizer::deck $corner $margins $sizing [sizer::corner_seed $margins $corners [dict get $corner name]]]
    regexp -all -inline -line {^\.option seed=.*$} $deck
} -result {{.option seed=4}}

# two sessions of one corner with one seed draw the same copies, and with the next seed other ones
test corner-seeds-draw-apart "the corners' seeds draw different copies, one seed the same copies" -body {
    set small [dict replace $margins confirm_copies 6]
    set sizing [sizer::parametric $devices_file $small]
    set corner [spice::corner $limits tt]
    set draws {}
    foreach {name seed} {a 1 b 1 c 2} {
        set handle [ngspice::open_session tt_$name [file join $work seeds_$name] [sizer::deck $corner $small $sizing $seed]]
        set code [catch {sizer::sample $handle 7.5 3.5 6} currents options]
        ngspice::close_session $handle
        if {$code} {
            return -options $options $currents
        }
        dict set draws $name $currents
    }
    list [expr {[dict get $draws a] eq [dict get $draws b]}] [expr {[dict get $draws a] ne [dict get $draws c]}] \
        [llength [lsort -unique [dict get $draws c]]]
} -result {1 1 6}

# the search with a stand-in for ngspice: a candidate fails at a corner where FAILS lists it

proc fake_figures {fails corner w l} {
    if {[yield slot] ne ""} {
        error "resumed with a value"
    }
    lappend ::fake_runs [list $corner $w $l]
    # gm/I of 2 /V keeps every candidate under the sigma target, so only the ratio decides
    set figures [dict replace $::good gm_id 2.0]
    if {"$w/$l" in [dict get $fails $corner]} {
        dict set figures ratio 1.05
    }
    return $figures
}

proc fake_search {fails jobs} {
    set saved $ngspice::jobs
    set ngspice::jobs $jobs
    set ::fake_runs {}
    set sessions {}
    foreach corner [dict keys $fails] {
        dict set sessions $corner $corner
    }
    set code [catch {
        sizer::search $sessions [dict merge $::margins {m1_lengths {3 4} m1_widths {3 4 0.5}}] 8 tt \
            [list apply {{fails session w l} {fake_figures $fails $session $w $l}} $fails]
    } result options]
    set ngspice::jobs $saved
    return -options $options $result
}

# candidates in order: 3/3 3.5/3 3/4 4/3 3.5/4 4/4
set fake_fails {
    ss_hot {3/3 3/4 4/3}
    ss_cold {3.5/3 3/4}
    tt {}
}

test search-first-that-holds "the search takes the first candidate that holds at every corner" -body {
    foreach jobs {1 2 3} {
        set result [fake_search $fake_fails $jobs]
        lappend chosen [dict get $result w]/[dict get $result l] [lsort [dict keys [dict get $result table]]]
    }
    set chosen
} -result {3.5/4 {ss_cold ss_hot tt} 3.5/4 {ss_cold ss_hot tt} 3.5/4 {ss_cold ss_hot tt}}

test search-later-corner "a candidate that fails only at the last corner tried is not taken" -body {
    set result [fake_search {ss_hot {3/3} ss_cold {} tt {3.5/3 3/4 4/3}} 2]
    list [dict get $result w] [dict get $result l]
} -result {3.5 4}

test search-none "a grid in which nothing holds is infeasible" -body {
    fake_search {ss_hot {3/3 3.5/3 3/4 4/3 3.5/4 4/4} tt {}} 2
} -returnCodes error -result {infeasible: none of the 6 candidates of the design grid holds at every corner}

test search-failed-first "a corner that failed is tried first on the next candidate" -body {
    fake_search {ss_hot {} ss_cold {3/3 3.5/3} tt {}} 1
    lrange $::fake_runs 0 3
} -result {{ss_hot 3 3} {ss_cold 3 3} {ss_cold 3.5 3} {ss_cold 3 4}}

# the binding corner and the Pelgrom bound

proc result_of {corners} {
    set table {}
    set measured {}
    dict for {name gm_id} $corners {
        dict set table $name [dict replace $::good gm_id $gm_id]
        dict set measured $name 0.5
    }
    dict create w 7.5 l 3.5 table $table measured $measured corners [dict keys $corners] \
        margins [dict replace $::margins sigma_target_pct 0.9] fit {avt_mv_um 8.0}
}

test binding-either-order "the corner of higher gm/I binds, whichever comes first" -body {
    list [dict get [sizer::summary [result_of {a 4.0 b 5.0}]] binding] \
        [dict get [sizer::summary [result_of {a 5.0 b 4.0}]] binding]
} -result {b a}

# (5 /V x 8 mV um / 0.9%)^2 = 19.753 um2, and 7.5 x 3.5 um over it is 1.329
test least-area-hand "the least area at the binding gm/I against a hand calculation" -body {
    set summary [sizer::summary [result_of {a 5.0 b 4.0}]]
    list [format %.3f [dict get $summary least_area]] [format %.3f [dict get $summary area_ratio]]
} -result {19.753 1.329}

# the whole sizing

test size-regenerates-record "a fresh run writes the committed record, one model load per corner for each of three decks" -body {
    set out [file join $work sizing.tcl]
    set report [exec tclsh $command size --out $out --work [file join $work size] 2>@1]
    set channel [open $out r]
    set fresh [read $channel]
    close $channel
    set channel [open [file join $::root design sizing.tcl] r]
    set committed [read $channel]
    close $channel
    set ::size_report $report
    list [expr {$fresh eq $committed}] [regexp -line {^Model loads: 21 for 7 corners$} $report]
} -result {1 1}

test size-avt "the sizer's A_VT lies within 10% of the kit's coefficient" -body {
    regexp -line {^A_VT (\S+) mV um fitted} $::size_report -> avt
    expr {abs($avt - [kit::avt nfet_g5v0d10v5]) / [kit::avt nfet_g5v0d10v5] <= 0.10}
} -result 1

# The fit's devices come first in the typical corner's deck, as in nascent-sizer match, so both
# take the same draws at one seed, whatever the number of Monte Carlo copies after them.
test size-avt-equals-match "the sizer's A_VT equals nascent-sizer match's at the same seed" -body {
    regexp -line {^A_VT (\S+) mV um fitted} $::size_report -> avt
    set fit [match::run [spice::corner $limits tt] 1 [dict get $margins seed] [dict get $margins fit_sizes] \
        [dict get $margins fit_copies] [file join $work match]]
    puts [format "    A_VT %s mV um in the sizer, %.3f mV um in match" $avt [dict get $fit avt_mv_um]]
    expr {$avt eq [format %.3f [dict get $fit avt_mv_um]]}
} -result 1

# The record's pooled ratio against its own per-corner figures, pooled again from their printed
# values; a swapped measured and predicted would give about 1/0.96.
test record-pooled "the record's pooled ratio agrees with its per-corner sigmas" -body {
    set text [read [set channel [open [file join $::root design sizing.tcl] r]]][close $channel]
    regexp -line {pooled over the corners: (\S+), within} $text -> pooled
    set pairs [lmap {- predicted measured} [regexp -all -inline -line {sigma_pct (\S+) mc_sigma_pct (\S+)} $text] {
        list $predicted $measured
    }]
    list [llength $pairs] [expr {abs([sizer::pooled $pairs] - $pooled) < 0.002}]
} -result {7 1}

# A prediction taken with an A_VT 20% low, as the record's predictions scaled by 0.8: the pooled
# check fails, and every corner's own check still passes. The scale is a parameter of this test.
proc record_sigmas {scale} {
    set text [read [set channel [open [file join $::root design sizing.tcl] r]]][close $channel]
    set sigmas {}
    foreach {- name predicted measured} [regexp -all -inline -line {^predicted (\S+)\s+gm_id \S+ sigma_pct (\S+) mc_sigma_pct (\S+)} $text] {
        dict set sigmas $name [list [expr {$predicted * $scale}] $measured]
    }
    return $sigmas
}

test avt-low-pooled-fails "with an A_VT 20% low the pooled check fails" -body {
    set code [catch {sizer::judge_confirm [record_sigmas 0.8] $margins} message]
    puts "    A_VT 20% low: $message"
    list $code [regexp {pooled over 7 corners is (\S+) of} $message -> pooled] [expr {$pooled > 1.13}]
} -result {1 1 1}

test avt-low-corners-pass "with an A_VT 20% low every corner's own check still passes" -body {
    set outside {}
    dict for {name pair} [record_sigmas 0.8] {
        lassign $pair predicted measured
        if {![sizer::confirmed $predicted $measured [dict get $margins confirm_band]]} {
            lappend outside [format "%s %.3f" $name [expr {$measured / $predicted}]]
        }
    }
    set outside
} -result {}

# The prediction at tt against the Monte Carlo of the M1 copies at tt. A prediction off by a factor
# of 2, or one taken with the wrong gate area, falls far outside.
test size-prediction-tt "the predicted sigma at tt agrees with the Monte Carlo sigma within 30%" -body {
    regexp -line {^tt\s+\S+\s+(\S+)\s+(\S+)} $::size_report -> predicted measured
    puts "    tt: predicted $predicted%, Monte Carlo $measured%"
    expr {$measured / $predicted > 0.77 && $measured / $predicted < 1.3}
} -result 1

# The record's figures at tt against the hand calculation's own decks on the plain section, built
# from the netlist of the record: a swapped VDS and VDSAT, another M1 or a bias node read from the
# wrong net would be far off. The bias nodes come from the whole DAC at full scale.
test record-figures-second-simulation "the record's tt figures agree with a second simulation" -body {
    set spicedir [file join $work spice]
    netlist::write [file join $::root design sizing.tcl] $spicedir
    set corner [spice::corner $limits tt]
    set point [spice::run [file join $work second_dac] [handcalc::dac_deck $corner $spicedir] [rails::of $corner]]
    set ratio [spice::run [file join $work second_ratio] [handcalc::ratio_deck $corner $spicedir [record::read [file join $::root design sizing.tcl]]] [rails::of $corner]]
    set record [dict get [record::read [file join $::root design sizing.tcl]] predicted tt]
    list [expr {abs([dict get $ratio ratio] - [dict get $record ratio]) < 2e-4}] \
        [expr {abs([dict get $point gm_id] / [dict get $record gm_id] - 1) < 0.01}] \
        [expr {abs([dict get $point vdsat] - [dict get $record vdsat]) < 0.005}] \
        [expr {abs([dict get $point vds_m1] - [dict get $point vdsat] - [dict get $record headroom]) < 0.005}] \
        [expr {abs([dict get $point vbn] - [dict get $record vbn]) < 0.01}] \
        [expr {abs([dict get $point vcasc] - [dict get $record vcasc]) < 0.01}] \
        [expr {abs([dict get $point vdrv] - [dict get $record vdrv]) < 0.01}]
} -result {1 1 1 1 1 1 1}

# At ss_hot the kit's ngbehavior=hsa models a size given as a number apart from the same size given
# by a parameter, so the record's checked figures must come from numbers, as the netlists give them.
test record-bias-ss-hot "the record's ss_hot bias nodes and M1 headroom agree with the netlist of the record" -body {
    set spicedir [file join $work spice]
    set corner [spice::corner $limits ss_hot]
    set point [spice::run [file join $work second_dac_ss_hot] [handcalc::dac_deck $corner $spicedir] [rails::of $corner]]
    set record [dict get [record::read [file join $::root design sizing.tcl]] predicted ss_hot]
    puts [format "    ss_hot: VCASC %.4f V in the record, %.4f V in the whole DAC" [dict get $record vcasc] [dict get $point vcasc]]
    list [expr {abs([dict get $point vcasc] - [dict get $record vcasc]) < 0.003}] \
        [expr {abs([dict get $point vdrv] - [dict get $record vdrv]) < 0.003}] \
        [expr {abs([dict get $point vds_m1] - [dict get $point vdsat] - [dict get $record headroom]) < 0.005}]
} -result {1 1 1}

# The record's step figures at tt come from one unit into a fifteenth of the load with OUTP at
# AVDD - 0.3 V. The benches run the whole DAC, so they differ a little, but a factor of 2, a
# swapped step or a pair read on the wrong node would be far off.
test record-step-figures-benches "the record's tt settling, switch peak and rout agree with the benches" -body {
    set record [dict get [record::read [file join $::root design sizing.tcl]] predicted tt]
    # the benches at tt, run once for the suite on the committed record's schematic (tests/schematic.tcl)
    set settle [spice::log_figures [file join [suite_schematic settle_tt] run.log] {settle_ns}]
    set rout [spice::log_figures [file join [suite_schematic rout_tt] run.log] {rout_mohm}]
    set oxide [spice::log_figures [file join [dict get [suite_schematic oxide] work] tt ngspice.log] {vmax_v}]
    puts [format "    tt: settling %.3f ns in the record, %.3f ns in the bench; peak %.3f V and %.3f V; rout %.1f Mohm and %.1f Mohm" \
        [dict get $record settle_ns] [dict get $settle settle_ns] [dict get $record vmax_v] [dict get $oxide vmax_v] \
        [dict get $record rout_mohm] [dict get $rout rout_mohm]]
    list [expr {abs([dict get $record settle_ns] / [dict get $settle settle_ns] - 1) < 0.05}] \
        [expr {abs([dict get $record vmax_v] - [dict get $oxide vmax_v]) < 0.02}] \
        [expr {abs([dict get $record rout_mohm] / [dict get $rout rout_mohm] - 1) < 0.15}]
} -result {1 1 1}

test size-garbled-limits "a garbled limits file fails and leaves the record" -body {
    lassign [size_fails [file join $work garbled.tcl] --limits [case limits_garbled.toml]] code output kept
    list $code [lindex [split $output \n] 0] [string first Traceback $output] $kept
} -result [list 1 "nascent-sizer: limits file [case limits_garbled.toml]: Expected ']]' at the end of an array declaration (at line 3, column 9)" -1 1]

test size-unknown-process "a corner of an unknown process fails and leaves the record" -body {
    lassign [size_fails [file join $work process.tcl] --limits [case limits_unknown_process.toml]] code output kept
    list $code [string match "*corner odd: unknown process 'nokit'*" $output] $kept
} -result {1 1 1}

test size-missing-mm "a kit file without the _mm section fails and leaves the record" -body {
    lassign [size_fails [file join $work no_mm.tcl] --kit [case kit_without_mm.lib.spice]] code output kept
    list $code [string match "*has no section 'tt_mm'*" $output] $kept
} -result {1 1 1}

test size-infeasible "a sigma target of 0.0495% is infeasible and leaves the record" -body {
    lassign [size_fails [file join $work infeasible.tcl] --design [case margins_infeasible.tcl]] code output kept
    list $code [string match "*infeasible: even the largest M1 of the design grid*above the target of 0.0495%*" $output] $kept
} -result {1 1 1}

test size-help "the command answers --help" -body {
    exec tclsh $command size --help
} -match glob -result {usage: nascent-sizer size*}

test size-bad-jobs "a job count that is not a positive number fails" -body {
    set code [catch {exec tclsh $command size --jobs 0 --out [file join $work jobs.tcl]} message]
    list $code [string match "*--jobs needs a positive whole number*" $message]
} -result {1 1}

# review case R3: the sizer's reference replaced by a plain diode copy of M1

proc diode_figures {corner w l} {
    set margins [dict replace $::margins confirm_copies 1]
    set sizing [sizer::parametric $::devices_file $margins]
    set deck [sizer::deck [spice::corner $::limits $corner] $margins $sizing [dict get $margins seed]]
    regsub -line {^XREF IREF VCASC VDRV 0 dac_ref$} $deck \
        "XREFD IREF IREF 0 0 sky130_fd_pr__nfet_g5v0d10v5 w={m1_w} l={m1_l}" deck
    set handle [ngspice::open_session $corner [file join $::work diode_$corner] $deck]
    set code [catch {sizer::evaluate $handle $w $l} figures options]
    ngspice::close_session $handle
    return -options $options $figures
}

# 5.5/4 um puts M1 at its VDSAT at ss_hot
test r3-diode-rejected "at the VDSAT edge the sizer rejects a plain diode reference at ss_hot" -body {
    set ::diode [diode_figures ss_hot 5.5 4]
    set headroom [expr {[dict get $::diode vds] - [dict get $::diode vdsat]}]
    puts [format "    plain diode at ss_hot, 5.5/4 um: VDS - VDSAT %.3f V, unit over IREF %.4f, full scale %.1f uA" \
        $headroom [dict get $::diode ratio] [expr {300 * [dict get $::diode ratio]}]]
    list [expr {abs($headroom) < 0.01}] [string match "*from IREF, outside*" [sizer::failures $::diode $margins 8 5.5 4]]
} -result {1 1}

test r3-diode-full-scale "at the VDSAT edge a plain diode puts full scale below 285 uA at ss_hot" -body {
    set full_scale [expr {300 * [dict get $::diode ratio]}]
    expr {$full_scale < 285 || $full_scale > 315 ? "outside" : [format "%.1f uA" $full_scale]}
} -result outside

cleanupTests
