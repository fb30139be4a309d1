# Behavioural loop: SNDR measurement, level files, the held waveform, hand checks, Table I and the
# sndr bench

source [file join $::root lib dac sndr_bench.tcl]
source [file join $::root lib paper.tcl]
source [file join $::root lib spice.tcl]

set cases [file join $::root tests cases]
set work [makeDirectory loop_work]
set sizer [list tclsh [file join $::root bin nascent-sizer]]

# Tcl's rand() is a fixed generator, so a seed gives the same draws everywhere
proc draws {seed count} {
    expr {srand($seed)}
    set values {}
    for {set i 0} {$i < $count} {incr i} {
        lappend values [expr {rand()}]
    }
    return $values
}

# A real record of COUNT samples built bin by bin: a tone of power 1 at bin CYCLES, random-phase
# bins in the band (1 ... COUNT / 12, the tone left out) whose powers add up to exactly
# 10^(-SNDR/10), with a harmonic at 3 CYCLES holding a quarter of that, and bins above the band
# holding 100 times the band's noise, which the measurement must leave out. The true in-band SNDR
# is SNDR by construction.
proc synthetic {count cycles sndr seed} {
    set half [expr {$count / 2}]
    set edge [expr {int(floor($count / 12.0))}]
    set randoms [draws $seed [expr {2 * $half}]]
    set pi [expr {acos(-1)}]
    set noise [expr {pow(10, -$sndr / 10.0)}]
    # raw weights, then scaled to their totals
    set inband 0.0
    set outband 0.0
    set weight [dict create]
    for {set m 1} {$m < $half} {incr m} {
        if {$m == $cycles || $m == 3 * $cycles} {
            continue
        }
        set w [expr {0.2 + [lindex $randoms [expr {2 * $m}]]}]
        dict set weight $m $w
        if {$m <= $edge} {
            set inband [expr {$inband + $w}]
        } else {
            set outband [expr {$outband + $w}]
        }
    }
    set bins [lrepeat $count {0.0 0.0}]
    set put {{m power phase} {
        upvar bins bins count count
        set magnitude [expr {$count * sqrt($power / 2.0)}]
        lset bins $m [list [expr {$magnitude * cos($phase)}] [expr {$magnitude * sin($phase)}]]
        lset bins [expr {$count - $m}] [list [expr {$magnitude * cos($phase)}] [expr {-$magnitude * sin($phase)}]]
    }}
    apply $put $cycles 1.0 0.3
    apply $put [expr {3 * $cycles}] [expr {0.25 * $noise}] 1.1
    dict for {m w} $weight {
        set phase [expr {2 * $pi * [lindex $randoms [expr {2 * $m + 1}]]}]
        if {$m <= $edge} {
            apply $put $m [expr {0.75 * $noise * $w / $inband}] $phase
        } else {
            apply $put $m [expr {100 * $noise * $w / $outband}] $phase
        }
    }
    lmap value [math::fourier::inverse_dft $bins] {lindex $value 0}
}

# SNDR measurement

test sndr-synthetic-39.9 "a tone with noise and a harmonic at 39.9 dB in band is measured within 0.1 dB" -body {
    set measured [loop::sndr [loop::sequence_power [synthetic 4096 67 39.9 11]] 67 6]
    expr {abs($measured - 39.9) < 0.1 ? "ok" : $measured}
} -result ok

test sndr-synthetic-40.1 "a tone with noise and a harmonic at 40.1 dB in band is measured within 0.1 dB" -body {
    set measured [loop::sndr [loop::sequence_power [synthetic 4096 67 40.1 12]] 67 6]
    expr {abs($measured - 40.1) < 0.1 ? "ok" : $measured}
} -result ok

test sndr-tone-out-of-band "a tone outside the band cannot give an in-band SNDR" -body {
    loop::sndr [loop::sequence_power [synthetic 4096 67 40 1]] 400 6
} -returnCodes error -match glob -result {*not in the band*}

test sndr-no-noise "a band with nothing but the tone is an error, never an infinite figure" -body {
    set values {}
    for {set n 0} {$n < 64} {incr n} {
        lappend values [expr {sin(2 * acos(-1) * 3 * $n / 64)}]
    }
    set power [loop::sequence_power $values]
    for {set m 0} {$m < [llength $power]} {incr m} {
        if {$m != 3} {
            lset power $m 0.0
        }
    }
    loop::sndr $power 3 6
} -returnCodes error -match glob -result {no SNDR*}

test spectrum-not-power-of-two "a record that is not a power of two is refused" -body {
    loop::spectrum [lrepeat 100 1.0] 0
} -returnCodes error -match glob -result {*power of two*}

# level files

test levels-read "an ideal level file reads as 16 levels in code order" -body {
    loop::read_levels [file join $cases levels_ideal.txt]
} -result {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15}

foreach {name file pattern} {
    levels-15-entries   levels_15.txt          {*holds 15 levels, not 16*}
    levels-empty        levels_empty.txt       {*holds 0 levels, not 16*}
    levels-garbled      levels_garbled.txt     {*line 9: '7 7.0 uA' is not a code and a number*}
    levels-not-number   levels_not_number.txt  {*'9 nine' is not a code and a number*}
    levels-nan          levels_nan.txt         {*'4 nan' is not a code and a number*}
    levels-duplicate    levels_duplicate.txt   {*code 3 is given twice*}
    levels-code-16      levels_code_16.txt     {*code 16 lies outside 0 ... 15*}
    levels-missing-file no_such_levels.txt     {*does not exist*}
} {
    test $name "the level file $file is refused" -body {
        loop::read_levels [file join $cases $file]
    } -returnCodes error -match glob -result $pattern
}

test command-levels-refused "loop sndr refuses a level file of 15 entries with a message and exit 1" -body {
    list [catch {exec {*}$sizer loop sndr --levels [file join $cases levels_15.txt]} message] \
        [string match "*holds 15 levels, not 16*" $message]
} -result {1 1}

test command-levels-not-number "loop sndr refuses a level that is not a number with a message and exit 1" -body {
    list [catch {exec {*}$sizer loop sndr --levels [file join $cases levels_not_number.txt]} message] \
        [string match "*'9 nine' is not a code and a number*" $message]
} -result {1 1}

test command-levels-missing "loop sndr refuses a missing level file and a missing option" -body {
    list [catch {exec {*}$sizer loop sndr --levels [file join $cases no_such_levels.txt]}] \
        [catch {exec {*}$sizer loop sndr}]
} -result {1 1}

test command-loop-sndr "loop sndr on ideal levels prints its three figures" -body {
    set text [exec {*}$sizer loop sndr --levels [file join $cases levels_ideal.txt]]
    regexp {sndr_db = ([\d.]+)\nspur_db = ([\d.]+)\nsndr_dce_db = ([\d.]+)} $text -> sndr spur dce
    list [expr {$sndr > 45 && $sndr < 55}] [expr {$dce < $sndr}] [expr {$spur > 40 && $spur < 50}]
} -result {1 1 1}

test command-loop-help "every loop command answers --help" -body {
    lmap sub {table1 sndr bench} {
        string match "usage: nascent-sizer loop $sub*" [exec {*}$sizer loop $sub --help]
    }
} -result {1 1 1}

test command-loop-plot "loop sndr --plot draws a PNG" -body {
    set picture [file join $work ideal.png]
    file delete $picture
    exec {*}$sizer loop sndr --levels [file join $cases levels_ideal.txt] --plot $picture 2>@1
    set channel [open $picture rb]
    set magic [read $channel 8]
    close $channel
    expr {$magic eq "\x89PNG\r\n\x1a\n"}
} -result 1

test command-loop-plot-no-gnuplot "without gnuplot the plot fails with a message and the earlier picture stays" -body {
    set picture [file join $work kept.png]
    set channel [open $picture w]
    puts -nonewline $channel "earlier picture"
    close $channel
    set code [catch {exec env PATH=[file join $work no_tools] [info nameofexecutable] \
        [file join $::root bin nascent-sizer] loop sndr --levels [file join $cases levels_ideal.txt] \
        --plot $picture} message]
    set channel [open $picture r]
    set kept [read $channel]
    close $channel
    list $code [string match "*gnuplot is not on PATH*" $message] $kept
} -result {1 1 {earlier picture}}

# the record

test record-periodic "the sign-off tones close the modulator's state after one period" -body {
    list [llength [loop::codes 67]] [llength [loop::codes [loop::edge_cycles 6]]]
} -result {4096 4096}

test record-not-periodic "a tone sampled on its zero crossings does not close the state, and the loop says so" -body {
    loop::periodic [list loop::modulator_pass modulator::decode] {0 0 0} [modulator::tone 4096 67 103]
} -returnCodes error -match glob -result {*does not come back after one period*}

test tone-in-band "the S1 tone lies under 3.3 MHz with harmonics 2 to 5 in the band, and spans 16 ... 223" -body {
    set samples [loop::tone 4096 67 103 119.5]
    list [expr {67 * 200e6 / 4096 < 3.3e6}] [expr {5 * 67 <= 4096 / 12}] \
        [tcl::mathfunc::min {*}$samples] [tcl::mathfunc::max {*}$samples]
} -result {1 1 17 222}

test mash-any-equals-model "the loop's MASH of order 2 with 4 bits equals the modulator model, past the clamp too" -body {
    set samples [modulator::tone 2048 37 119 120]
    expr {[dict get [loop::mash_any 2 4 {} $samples] codes] eq [modulator::mash $samples]}
} -result 1

test mash-any-order-3-range "the order-3 MASH keeps a full-scale input's codes in 0 ... 15 through its clamp" -body {
    set codes [dict get [loop::mash_any 3 4 {} [modulator::tone 4096 67 127.5 127.5]] codes]
    list [tcl::mathfunc::min {*}$codes] [tcl::mathfunc::max {*}$codes] [loop::clamp_range 3 4] [loop::clamp_range 2 3]
} -result {0 15 {48 191} {32 191}}

# the held waveform, against a second computation: the waveform drawn out in 16 steps per sample and
# transformed whole, with its own sub-step hold. A swapped edge or a wrong sign in the formula
# changes how the two channels add, and so the bins.
test held-waveform-brute-force "the held spectrum equals that of the waveform drawn out in time" -body {
    set count 32
    set steps 16
    set duty 0.0625
    set values [lrange [draws 5 $count] 0 end]
    set fine {}
    foreach {a b} $values {
        set long [expr {int(round((1 + 2 * $duty) * $steps))}]
        for {set i 0} {$i < 2 * $steps} {incr i} {
            lappend fine [expr {$i < $long ? $a : $b}]
        }
    }
    set total [llength $fine]
    set bins [math::fourier::dft $fine]
    set pi [expr {acos(-1)}]
    set held [loop::spectrum $values $duty]
    set worst 0.0
    for {set m 1} {$m < $count / 2} {incr m} {
        lassign [lindex $bins $m] re im
        set phi [expr {2 * $pi * $m / $total}]
        # the sub-step's own hold, (1 - e^-jphi) / jphi
        set hold [expr {hypot(1 - cos($phi), sin($phi)) / $phi}]
        set power [expr {2 * ($re * $re + $im * $im) * $hold * $hold / $total / $total}]
        set worst [expr {max($worst, abs($power - [lindex $held $m]) / [lindex $held $m])}]
    }
    expr {$worst < 1e-9 ? "ok" : $worst}
} -result ok

test held-waveform-no-error "with no duty-cycle error the held spectrum is the sequence's times the hold" -body {
    set values [draws 6 64]
    set held [loop::spectrum $values 0]
    set plain [loop::sequence_power $values]
    set pi [expr {acos(-1)}]
    set worst 0.0
    for {set m 1} {$m < 32} {incr m} {
        set w [expr {2 * $pi * $m / 64}]
        set hold [expr {(2 - 2 * cos($w)) / ($w * $w)}]
        set worst [expr {max($worst, abs([lindex $held $m] - $hold * [lindex $plain $m]) / [lindex $held $m])}]
    }
    expr {$worst < 1e-9 ? "ok" : $worst}
} -result ok

# hand checks, one point each

test hand-mash-noise "the MASH 1-1's in-band error lies within 1 dB of (1/12) pi^4 / (5 OSR^5) at OSR 6" -body {
    # a factor of 2 in the noise is 3 dB, well outside 1 dB
    set measured [loop::modulator_noise]
    set theory [loop::mash_noise 2 6]
    set difference [expr {10 * log10($measured / $theory)}]
    puts [format "hand-mash-noise: loop %.3g, theory %.3g LSB^2" $measured $theory]
    list [format %.3g $theory] [expr {abs($difference) < 1 ? "ok" : $difference}]
} -result {0.000209 ok}

test hand-equation1 "the modulator's error gains within 0.3 dB of equation (1)'s 1.54 dB from a 51% duty cycle" -body {
    # a factor of 2 in the folded noise would give 2.68 or 0.84 dB, 1.1 or 0.7 dB away
    set loss [loop::modulator_dce_loss 2 4 6 0.01]
    set expected [loop::equation1 2 6 0.01]
    puts [format "hand-equation1: loop %.2f dB, equation (1) %.2f dB" $loss $expected]
    list [format %.2f $expected] [expr {abs($loss - $expected) < 0.3 ? "ok" : $loss}]
} -result {1.54 ok}

test hand-equation11 "an unshaped 4-bit band-edge tone at a 51% duty cycle gives the spur of equation (11) within 0.5 dB" -body {
    # the edge moves by 2 x 1% of the 5 ns period; twice or half that moves the spur by 6 dB
    set values [loop::tone 4096 341 7 7.5]
    set spur [loop::spur $values 341 0.01]
    set expected [loop::equation11 [expr {341 * 200e6 / 4096}] [expr {2 * 0.01 / 200e6}]]
    puts [format "hand-equation11: loop %.2f dB, equation (11) %.2f dB" $spur $expected]
    list [format %.1f $expected] [expr {abs($spur - $expected) < 0.5 ? "ok" : $spur}]
} -result {45.6 ok}

test spur-under-shaped-noise "behind the modulator the band-edge spur still lies within 0.5 dB of equation (11)" -body {
    # the bin at fs/2 - fin also holds shaped noise only a few dB under the spur
    set values [loop::map_levels [loop::codes 341] [loop::ideal_levels 4]]
    set spur [loop::spur $values 341 0.01]
    set expected [loop::equation11 [expr {341 * 200e6 / 4096}] [expr {2 * 0.01 / 200e6}]]
    set bin [expr {10 * log10([lindex [loop::spectrum $values 0.01] 341] / [lindex [loop::spectrum $values 0.01] [expr {2048 - 341}]])}]
    puts [format "spur-under-shaped-noise: loop %.2f dB, the bin's own power %.2f dB, equation (11) %.2f dB" $spur $bin $expected]
    expr {abs($spur - $expected) < 0.5 ? "ok" : $spur}
} -result ok

test spur-no-error "with no duty-cycle error there is no spur, and the loop says so" -body {
    loop::spur [loop::tone 4096 341 7 7.5] 341 0
} -returnCodes error -match glob -result {no spur figure*}

test spur-sign "a duty cycle of 49% gives the same spur as 51%" -body {
    set values [loop::tone 4096 341 7 7.5]
    expr {abs([loop::spur $values 341 0.01] - [loop::spur $values 341 -0.01]) < 0.05}
} -result 1

test s1-cubic-inl "review case S1: a cubic INL of 0.25 LSB fails the sndr row on the low tone but not on a band-edge tone" -body {
    # endpoint INL 0.25 LSB at its peaks, so the static rows would pass this DAC
    set levels {}
    for {set code 0} {$code < 16} {incr code} {
        set u [expr {($code - 7.5) / 7.5}]
        lappend levels [expr {$code + 0.25 * (3 * sqrt(3) / 2) * $u * (1 - $u * $u)}]
    }
    set inl [tcl::mathfunc::max {*}[lmap level $levels code [loop::ideal_levels 4] {expr {abs($level - $code)}}]]
    set low [loop::sndr [loop::spectrum [loop::map_levels [loop::codes 67] $levels] 0] 67 6]
    set edge [loop::sndr [loop::spectrum [loop::map_levels [loop::codes 341] $levels] 0] 341 6]
    puts [format "s1-cubic-inl: INL %.3f LSB, SNDR %.1f dB on the low tone, %.1f dB on the band-edge tone" $inl $low $edge]
    list [expr {$inl <= 0.25}] [expr {$low < 40}] [expr {$edge > 40}]
} -result {1 1 1}

test decode-cl1-sndr "with the decode replaced by CL1 the ideal levels' SNDR falls below the sndr row's 40 dB" -body {
    set result [loop::run [loop::ideal_levels 4] [list apply {{cf0 cl0 cl1} {return $cl1}}]]
    expr {[dict get $result sndr_db] < 40 ? "below" : [dict get $result sndr_db]}
} -result below

# Table I

test table1-reader "the paper's Table I reads as seven options" -body {
    lmap row [paper::table1] {dict get $row option}
} -result {1 2 3 4 5 6 7}

test table1-reader-short "a Table I without its last row is refused" -body {
    paper::table1 [file join $cases paper_table1_short.txt]
} -returnCodes error -match glob -result {*6 rows, not 7*}

test table1-reader-garbled "a garbled row of Table I is refused" -body {
    paper::table1 [file join $cases paper_table1_garbled.txt]
} -returnCodes error -match glob -result {*cannot read the row '3 2 10.56/6 four*}

test command-table1 "loop table1 runs and prints every option with figures beside the paper's" -body {
    set text [exec {*}$sizer loop table1]
    set options {}
    foreach line [split $text \n] {
        if {[regexp {^(\d)\s+([23])\s+\S+/([567])\s+([34])\s+\|(\s+-?[\d.]+){4}\s+\|(\s+-?[\d.]+){4}\s+\|(\s+-?[\d.]+){2}\s*$} \
                $line -> option]} {
            lappend options $option
        }
    }
    set options
} -result {1 2 3 4 5 6 7}

test command-table1-garbled "loop table1 refuses a garbled paper fixture" -body {
    list [catch {exec {*}$sizer loop table1 --paper [file join $cases paper_table1_garbled.txt]} message] \
        [string match "*cannot read the row*" $message]
} -result {1 1}

# the sndr bench

test bench-data-15 "a level data file with 15 rows is a missing level" -body {
    sndr_bench::read_data [file join $cases levels_data_15.txt]
} -returnCodes error -match glob -result {*holds 15 levels, not 16*}

test bench-data-garbled "a garbled row of the level data fails" -body {
    sndr_bench::read_data [file join $cases levels_data_garbled.txt]
} -returnCodes error -match glob -result {*is not a code and a level*}

test bench-data-order "level data out of code order fails" -body {
    sndr_bench::read_data [file join $cases levels_data_order.txt]
} -returnCodes error -match glob -result {*code 9* where 8 was expected*}

test bench-data-missing "no level data at all fails" -body {
    sndr_bench::read_data [file join $work no_such.data]
} -returnCodes error -match glob -result {*wrote no*}

test bench-no-header "loop bench without a header exits 1 with a message" -body {
    set saved [array get ::env SIGNOFF_*]
    foreach name [array names ::env SIGNOFF_*] {
        unset ::env($name)
    }
    set code [catch {exec {*}$sizer loop bench --dir $work} message]
    array set ::env $saved
    list $code [string match "*needs --header*" $message]
} -result {1 1}

# the bench at tt on the schematic, written into the test folder
set spice [file join $work spice]
exec {*}$sizer netlist --out $spice
set header [file join $work tt.spice]
set channel [open $header w]
puts $channel [spice::header [spice::corner [file join $::root signoff dac.limits.toml] tt]]
puts $channel [conditions::params [conditions::read]]
close $channel
set cells [file join $work cells.spice]
set channel [open $cells w]
foreach cell {dac_unit dac_ref dac} {
    set in [open [file join $spice $cell.spice] r]
    puts $channel [read $in]
    close $in
}
close $channel

test bench-tt "the sndr bench at tt prints its figures and writes 16 levels" -body {
    set text [exec {*}$sizer loop bench --header $header --netlist $cells --dir [file join $work bench_tt] 2>@1]
    set sndr [regexp -inline {sndr_db = [\d.]+} $text]
    list [llength $sndr] [llength [loop::read_levels [file join $work bench_tt levels.txt]]] \
        [regexp {spur_db = [\d.]+} $text]
} -result {1 16 1}

test bench-tt-fullscale "code 15's level equals the fullscale bench's current, and code 0's is its negative" -body {
    # a second simulation: benches/fullscale.sp on the same header and cells
    set deck ".title fullscale\n.include \"$header\"\n.include \"$cells\"\n"
    append deck [join [lrange [split [spice::bench_text [file join $::root benches fullscale.sp]] \n] 1 end] \n]
    set figures [spice::run [file join $work fullscale_tt] $deck]
    set ifs [dict get $figures ifs_ua]
    set levels [loop::read_levels [file join $work bench_tt levels.txt]]
    list [expr {abs([lindex $levels 15] / $ifs - 1) < 1e-4}] [expr {abs([lindex $levels 0] / $ifs + 1) < 5e-3}]
} -result {1 1}

test bench-failed-simulation "a netlist without the dac makes ngspice fail, and the bench exits 1" -body {
    set broken [file join $work broken.spice]
    set channel [open $broken w]
    set in [open [file join $spice dac_unit.spice] r]
    puts $channel [read $in]
    close $in
    close $channel
    list [catch {exec {*}$sizer loop bench --header $header --netlist $broken --dir [file join $work bench_broken]} message] \
        [string match "*ngspice*" $message] [file exists [file join $work bench_broken levels.txt]]
} -result {1 1 0}

cleanupTests
