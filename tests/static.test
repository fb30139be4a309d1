# The static bench and the DNL and INL calculation beside it
# needs: extracted

source [file join $::root lib dac handcalc.tcl]
source [file join $::root lib dac netlist.tcl]
source [file join $::root lib dac linearity.tcl]
source [file join $::root tests extracted.tcl]
source [file join $::root tests records.tcl]

set limits [file join $::root signoff dac.limits.toml]
set bench [file join $::root benches static.sp]
set work [makeDirectory static_work]

proc case {name} {
    file join $::root tests cases $name
}

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# DNL of a step of R units against an endpoint LSB of (14 + R) / 15 units, and the INL magnitude
# that follows: at the short unit's code when it is early, at the code before it when it is late
proc hand_dnl {ratio} {
    expr {$ratio / ((14 + $ratio) / 15.0) - 1}
}

proc hand_inl {ratio unit} {
    set lsb [expr {(14 + $ratio) / 15.0}]
    set before [expr {abs(($unit - 1) / $lsb - ($unit - 1))}]
    set at [expr {abs(($unit - 1 + $ratio) / $lsb - $unit)}]
    expr {max($before, $at)}
}

# levels of units of equal current but for UNIT, which carries RATIO of it
proc levels_with {unit ratio} {
    set levels {0.0}
    for {set k 1} {$k <= 15} {incr k} {
        lappend levels [expr {[lindex $levels end] + ($k == $unit ? $ratio : 1.0)}]
    }
    return $levels
}

proc near {a b tolerance} {
    expr {abs($a - $b) <= $tolerance}
}

# the calculation

test linearity-equal "equal steps give no DNL and no INL" -body {
    set result [linearity::of [levels_with 0 1.0]]
    list [dict get $result dnl_lsb] [dict get $result inl_lsb] [dict get $result lsb]
} -result {0.0 0.0 1.0}

test linearity-short-early "a unit 10% short at code 1" -body {
    set result [linearity::of [levels_with 1 0.9]]
    list [near [lindex [dict get $result dnl] 0] -0.0940 5e-5] [dict get $result dnl_code] \
        [near [lindex [dict get $result inl] 1] -0.0940 5e-5] [dict get $result inl_code] \
        [near [dict get $result inl_lsb] [hand_inl 0.9 1] 1e-12]
} -result {1 1 1 1 1}

test linearity-short-late "a unit 10% short at code 15" -body {
    set result [linearity::of [levels_with 15 0.9]]
    list [near [lindex [dict get $result dnl] 14] -0.0940 5e-5] [dict get $result dnl_code] \
        [near [lindex [dict get $result inl] 14] 0.0940 5e-5] [dict get $result inl_code] \
        [near [dict get $result inl_lsb] [hand_inl 0.9 15] 1e-12]
} -result {1 15 1 14 1}

# The worst is picked by magnitude, whichever sign and place it has.
test linearity-worst-negative-first "a larger negative DNL ahead of a smaller positive one" -body {
    set levels {0 1 2 2.7 3.7 4.7 5.7 6.7 7.7 8.9 9.9 10.9 11.9 12.9 13.9 14.9}
    set result [linearity::of $levels]
    list [dict get $result dnl_code] [near [dict get $result dnl_lsb] [expr {1 - 0.7 / (14.9 / 15)}] 1e-9]
} -result {3 1}

test linearity-worst-positive-first "a larger positive DNL ahead of a smaller negative one" -body {
    set levels {0 1 2 3.3 4.3 5.3 6.3 7.3 8.3 9.1 10.1 11.1 12.1 13.1 14.1 15.1}
    set result [linearity::of $levels]
    list [dict get $result dnl_code] [near [dict get $result dnl_lsb] [expr {1.3 / (15.1 / 15) - 1}] 1e-9]
} -result {3 1}

test linearity-worst-late "the same two steps in the other order" -body {
    set early [linearity::of {0 1 2 3.3 4.3 5.3 6.3 7.3 8.3 9.1 10.1 11.1 12.1 13.1 14.1 15.1}]
    set late [linearity::of {0 1 2 2.8 3.8 4.8 5.8 6.8 7.8 9.1 10.1 11.1 12.1 13.1 14.1 15.1}]
    list [dict get $early dnl_code] [dict get $late dnl_code] [dict get $late inl_code]
} -result {3 9 8}

test linearity-tie "a tie goes to the higher code" -body {
    dict get [linearity::of {0 1 2 3.5 4.5 5.5 6.5 7.5 8.5 9.5 10.5 11.5 12.5 13.5 14 15}] dnl_code
} -result 14

test linearity-short "15 levels fail" -body {
    linearity::of [lrange [levels_with 0 1.0] 0 end-1]
} -returnCodes error -result {15 levels, not 16}

test linearity-garbled "a level that is not a number fails" -body {
    linearity::of [lreplace [levels_with 0 1.0] 4 4 1.2.3]
} -returnCodes error -result {level '1.2.3' is not a number}

test linearity-nan "a level of nan fails" -body {
    linearity::of [lreplace [levels_with 0 1.0] 4 4 nan]
} -returnCodes error -result {level 'nan' is not a number}

test linearity-falling "levels that fall with the code fail" -body {
    linearity::of [lreverse [levels_with 0 1.0]]
} -returnCodes error -result {the levels do not rise from code 0 to code 15, so there is no endpoint LSB}

test linearity-flat "levels with no span fail" -body {
    linearity::of [lrepeat 16 2.0]
} -returnCodes error -result {the levels do not rise from code 0 to code 15, so there is no endpoint LSB}

# the bench's log

test bench-log-missing "a missing log fails" -body {
    linearity::bench_log [file join $work no_such.log]
} -returnCodes error -match glob -result {log * cannot be read}

proc ideal_log {lines} {
    set text ""
    for {set code 0} {$code < 16} {incr code} {
        append text "level${code}_ua = [expr {$code * 40 - 300}]\n"
    }
    append text "dnl_lsb = 0\ninl_lsb = 0\nlsb_ua = 40\ndnl_code = 1\ninl_code = 0\n"
    append text [join $lines \n]
    makeFile $text static_log.txt $::work
}

test bench-log-reads "a whole log reads" -body {
    set figures [linearity::bench_log [ideal_log {}]]
    list [llength [dict get $figures levels]] [lindex [dict get $figures levels] 15] [dict get $figures lsb_ua]
} -result {16 300 40}

test bench-log-garbled "a level that is not a number fails" -body {
    set text [read_text [ideal_log {}]]
    set file [makeFile [string map {"level7_ua = -20" "level7_ua = -2o"} $text] static_log.txt $work]
    linearity::bench_log $file
} -returnCodes error -match glob -result {*printed level7_ua = '-2o', not a number}

test bench-log-missing-level "a log without one level fails" -body {
    set text [read_text [ideal_log {}]]
    set file [makeFile [string map {"level12_ua = 180\n" ""} $text] static_log.txt $work]
    linearity::bench_log $file
} -returnCodes error -match glob -result {*printed no level12_ua}

test bench-log-twice "a figure printed twice fails" -body {
    linearity::bench_log [ideal_log {"dnl_lsb = 0.5"}]
} -returnCodes error -match glob -result {*prints dnl_lsb twice}

test bench-log-failed "a log that reports an ngspice error fails" -body {
    linearity::bench_log [ideal_log {"Error: no such vector level_ua"}]
} -returnCodes error -match glob -result {*reports*}

test bench-log-not-code "a worst code past 15 fails" -body {
    set text [read_text [ideal_log {}]]
    set file [makeFile [string map {"inl_code = 0" "inl_code = 16"} $text] static_log.txt $work]
    linearity::bench_log $file
} -returnCodes error -match glob -result {*prints inl_code = 16, not a code}

# the bench on an ideal dac of switched currents, UNITS giving each unit's current in uA

proc ideal_bench {name units {dac static_ideal_dac.spice}} {
    lassign [spice::split_bench $::bench] circuit commands
    set header ".param vdd=3.3 vddl=1.8\n[conditions::params [conditions::read]].param"
    set k 0
    foreach unit $units {
        append header " unit[incr k]=$unit"
    }
    set deck [spice::bench_deck $circuit "$header\n" ".include [case $dac]\n"]
    append deck "\n.control\n$commands\n.endc\n.end\n"
    set dir [file join $::work ideal_$name]
    spice::run $dir $deck
    linearity::bench_log [file join $dir run.log]
}

proc units_with {unit current} {
    lreplace [lrepeat 15 20] $unit-1 $unit-1 $current
}

test static-ideal-short-early "a unit 10% short at code 1 reads as by hand, in ngspice and in Tcl" -body {
    set figures [ideal_bench early [units_with 1 18]]
    set tcl [linearity::of [dict get $figures levels]]
    list [near [dict get $figures dnl_lsb] [expr {-[hand_dnl 0.9]}] 1e-5] [dict get $figures dnl_code] \
        [near [dict get $figures inl_lsb] [hand_inl 0.9 1] 1e-5] [dict get $figures inl_code] \
        [near [dict get $tcl dnl_lsb] [dict get $figures dnl_lsb] 1e-5] \
        [near [dict get $figures lsb_ua] [expr {2 * 298 / 15.0}] 1e-4]
} -result {1 1 1 1 1 1}

test static-ideal-short-late "a unit 10% short at code 15 reads as by hand, in ngspice and in Tcl" -body {
    set figures [ideal_bench late [units_with 15 18]]
    set tcl [linearity::of [dict get $figures levels]]
    list [near [dict get $figures dnl_lsb] [expr {-[hand_dnl 0.9]}] 1e-5] [dict get $figures dnl_code] \
        [near [dict get $figures inl_lsb] [hand_inl 0.9 15] 1e-5] [dict get $figures inl_code] \
        [near [dict get $tcl inl_lsb] [dict get $figures inl_lsb] 1e-5]
} -result {1 15 1 14 1}

# unit 3 at +15% and unit 10 at -10%, then the reverse, so that the larger comes first and last
test static-ideal-worst-both-orders "the bench picks the larger DNL in either order" -body {
    set first [ideal_bench first [lreplace [units_with 3 23] 9 9 18]]
    set second [ideal_bench second [lreplace [units_with 3 18] 9 9 23]]
    list [dict get $first dnl_code] [dict get $second dnl_code] \
        [near [dict get $first dnl_lsb] [dict get [linearity::of [dict get $first levels]] dnl_lsb] 1e-5] \
        [near [dict get $second dnl_lsb] [dict get [linearity::of [dict get $second levels]] dnl_lsb] 1e-5]
} -result {3 10 1 1}

test static-ideal-exchanged "a dac whose outputs are exchanged stops the bench, which says why" -body {
    set code [catch {ideal_bench exchanged [lrepeat 15 20] static_ideal_dac_exchanged.spice}]
    list $code [string match "*the output falls from code 0 to code 15*" \
        [read_text [file join $work ideal_exchanged run.log]]]
} -result {1 1}

test static-ideal-no-dac "a bench with no dac fails" -body {
    lassign [spice::split_bench $bench] circuit commands
    set deck [spice::bench_deck $circuit ".param vdd=3.3 vddl=1.8\n[conditions::params [conditions::read]]" ""]
    append deck "\n.control\n$commands\n.endc\n.end\n"
    spice::run [file join $work ideal_none] $deck
} -returnCodes error -match glob -result {*dac*}

# the bench on the schematic, with unit UNIT's M1 at WIDTH through the record's own size for it

proc short_unit_schematic {unit width} {
    set spicedir [file join $::work spice_$unit]
    netlist::write [own_m1_record $unit $width $::work] $spicedir
    return $spicedir
}

# The short unit's ratio R is its step over another unit's step, so the hand figures are checked
# at the R that the unit has, and against a unit exactly 10% short within 0.01 LSB.
proc schematic_case {unit} {
    set corner [spice::corner $::limits tt]
    set dir [file join $::work schematic_$unit]
    handcalc::bench $::bench $corner [short_unit_schematic $unit 6.75] $dir
    set figures [linearity::bench_log [file join $dir run.log]]
    set levels [dict get $figures levels]
    set other [expr {$unit == 1 ? 2 : 1}]
    set step [expr {[lindex $levels $other] - [lindex $levels $other-1]}]
    set short [expr {[lindex $levels $unit] - [lindex $levels $unit-1]}]
    set ratio [expr {$short / $step}]
    puts [format "    unit %d at %.4f of a unit: dnl_lsb %.4f at code %d, inl_lsb %.4f at code %d" \
        $unit $ratio [dict get $figures dnl_lsb] [dict get $figures dnl_code] \
        [dict get $figures inl_lsb] [dict get $figures inl_code]]
    set tcl [linearity::of $levels]
    list [expr {abs($ratio - 0.9) < 0.01}] \
        [near [dict get $figures dnl_lsb] [dict get $tcl dnl_lsb] 1e-4] \
        [near [dict get $figures inl_lsb] [dict get $tcl inl_lsb] 1e-4] \
        [near [dict get $figures dnl_lsb] [expr {-[hand_dnl $ratio]}] 2e-3] \
        [near [dict get $figures inl_lsb] [hand_inl $ratio $unit] 2e-3] \
        [near [dict get $figures dnl_lsb] 0.094 0.01] \
        [near [dict get $figures inl_lsb] 0.094 0.01] \
        [dict get $figures dnl_code] [dict get $figures inl_code]
}

test static-schematic-short-early "unit 1 about 10% short on the schematic at tt" -body {
    schematic_case 1
} -result {1 1 1 1 1 1 1 1 1}

test static-schematic-short-late "unit 15 about 10% short on the schematic at tt" -body {
    schematic_case 15
} -result {1 1 1 1 1 1 1 15 14}

# one mismatch sample of the extracted array at tt: the bench's figures against the Tcl
# calculation from the levels it printed

test static-extracted-mismatch-sample "a mismatch draw of the extracted array, bench against Tcl" -body {
    set corner [spice::corner $limits tt]
    set netlist [dict get [suite_views c] c]
    set dir [file join $work extracted_seed7]
    lassign [spice::split_bench $bench] circuit commands
    set deck [spice::bench_deck $circuit [kit::header $corner 1 7] \
        ".include [file normalize $netlist]\n[handcalc::includes [dict get [suite_views c] spice]]"]
    append deck "\n.control\n$commands\n.endc\n.end\n"
    spice::run $dir $deck
    set figures [linearity::bench_log [file join $dir run.log]]
    set tcl [linearity::of [dict get $figures levels]]
    puts [format "    seed 7: dnl_lsb %.4f at code %d and inl_lsb %.4f at code %d from the bench, %.4f and %.4f in Tcl" \
        [dict get $figures dnl_lsb] [dict get $figures dnl_code] [dict get $figures inl_lsb] \
        [dict get $figures inl_code] [dict get $tcl dnl_lsb] [dict get $tcl inl_lsb]]
    list [near [dict get $figures dnl_lsb] [dict get $tcl dnl_lsb] 1e-4] \
        [near [dict get $figures inl_lsb] [dict get $tcl inl_lsb] 1e-4] \
        [expr {[dict get $figures dnl_code] == [dict get $tcl dnl_code]}] \
        [expr {[dict get $figures inl_code] == [dict get $tcl inl_code]}] \
        [expr {[dict get $figures dnl_lsb] > 1e-3}]
} -result {1 1 1 1 1}

cleanupTests
