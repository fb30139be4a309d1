# Behavioural loop: modulator codes through 16 DAC levels, SNDR and interleaving spur

package require math::fourier

source [file join [file dirname [file normalize [info script]]] modulator.tcl]
source [file join [file dirname [file normalize [info script]]] conditions.tcl]

namespace eval loop {
    # record of one tone period
    variable record 4096
    variable osr 6
    # sample rate (Hz), from the operating conditions; loop::use_conditions takes another file's
    variable fs [expr {[dict get [conditions::read] sample_rate_mhz] * 1e6}]
    # 67 cycles of the record keep harmonics 2 to 5 in band (review case S1)
    variable tone_cycles 67
    # clamp range 16 ... 223
    variable amplitude 103
    variable centre 119.5
    # 51% duty cycle
    variable duty_error 0.01
    variable pi [expr {acos(-1)}]
}

# the sample rate of the operating conditions in FILE
proc loop::use_conditions {file} {
    variable fs
    set fs [expr {[dict get [conditions::read $file] sample_rate_mhz] * 1e6}]
}

# A coherent tone sampled half a sample off its zero crossings. About a half-integer centre no
# sample then lands on a rounding tie, and samples half a period apart sum to twice the centre.
# That symmetry brings every MASH integrator back to its starting state after one period, so the
# output is periodic and a rectangular window leaks nothing.
proc loop::tone {count cycles amplitude centre} {
    variable pi
    foreach {name value} [list count $count cycles $cycles] {
        if {![string is integer -strict $value] || $value < 1} {
            return -code error "tone $name '$value' is not a positive whole number"
        }
    }
    if {$cycles % 2 == 0 || 2 * $cycles >= $count} {
        return -code error "a tone of $cycles cycles in $count samples is not coherent and odd below half the rate"
    }
    set samples {}
    for {set n 0} {$n < $count} {incr n} {
        set value [expr {int(round($centre + $amplitude * sin(2 * $pi * $cycles * ($n + 0.5) / $count)))}]
        if {$value < 0 || $value > 255} {
            return -code error "tone sample $value at $n is not an 8-bit value"
        }
        lappend samples $value
    }
    return $samples
}

# output error range of a MASH, in LSBs
proc loop::excursion {order} {
    switch -- $order {
        2 {return {-1 2}}
        3 {return {-3 4}}
        default {return -code error "the loop models a MASH of order 2 or 3, not '$order'"}
    }
}

# input clamp that keeps the codes in range
proc loop::clamp_range {order bits} {
    if {$bits ni {3 4}} {
        return -code error "the loop models a 3-bit or 4-bit output, not '$bits'"
    }
    lassign [excursion $order] low high
    set modulus [expr {1 << (8 - $bits)}]
    list [expr {-$low * $modulus}] [expr {((1 << $bits) - 1 - $high) * $modulus + $modulus - 1}]
}

# MASH of ORDER look-ahead stages with a BITS-bit output, for Table I. STATE is empty at reset.
# Order 2 with 4 bits gives the modulator's own codes.
proc loop::mash_any {order bits state samples {decode modulator::decode}} {
    modulator::check_samples $samples
    lassign [clamp_range $order $bits] low high
    set q [expr {8 - $bits}]
    set modulus [expr {1 << $q}]
    set top [expr {(1 << $bits) - 1}]
    if {$state eq ""} {
        set integrators [lrepeat $order 0]
        set history [lrepeat $order {0 0}]
    } else {
        set integrators [dict get $state integrators]
        set history [dict get $state carries]
    }
    # (1 - z^-1)^(stage - 1)
    set shaping {{1 0 0} {1 -1 0} {1 -2 1}}
    set codes {}
    foreach {x0 x1} $samples {
        set x0 [expr {$x0 < $low ? $low : $x0 > $high ? $high : $x0}]
        set x1 [expr {$x1 < $low ? $low : $x1 > $high ? $high : $x1}]
        set y0 [expr {$x0 >> $q}]
        set y1 [expr {$x1 >> $q}]
        set in0 [expr {$x0 % $modulus}]
        set in1 [expr {$x1 % $modulus}]
        for {set stage 0} {$stage < $order} {incr stage} {
            set step [modulator::la_step $modulus [lindex $integrators $stage] $in0 $in1 $decode]
            lset integrators $stage [dict get $step s1]
            set in0 [dict get $step s0]
            set in1 [dict get $step s1]
            lassign [lindex $history $stage] last before
            set c0 [dict get $step c0]
            set c1 [dict get $step c1]
            lassign [lindex $shaping $stage] a b c
            incr y0 [expr {$a * $c0 + $b * $last + $c * $before}]
            incr y1 [expr {$a * $c1 + $b * $c0 + $c * $last}]
            lset history $stage [list $c1 $c0]
        }
        foreach y [list $y0 $y1] {
            if {$y < 0 || $y > $top} {
                return -code error "output code $y at sample [llength $codes] lies outside 0 ... $top"
            }
            lappend codes $y
        }
    }
    dict create codes $codes state [dict create integrators $integrators carries $history]
}

# Second pass of a record, once the state is shown to close. The first pass only settles the carry
# history, which reset leaves at zero.
proc loop::periodic {command state samples} {
    set first [{*}$command $state $samples]
    set second [{*}$command [dict get $first state] $samples]
    if {[dict get $second state] ne [dict get $first state]} {
        return -code error "the modulator's state does not come back after one period of the tone\
            ([dict get $first state] then [dict get $second state]), so the record is not periodic"
    }
    dict get $second codes
}

# modulator codes, one period
proc loop::codes {cycles {decode modulator::decode}} {
    variable record
    variable amplitude
    variable centre
    periodic [list loop::modulator_pass $decode] {0 0 0} [tone $record $cycles $amplitude $centre]
}

proc loop::modulator_pass {decode state samples} {
    modulator::mash_from $state $samples $decode
}

# Fourier coefficients {re im} at bins 0 ... N/2 of the held output. A duty cycle of
# 50% + DUTY_ERROR holds channel 0 (even samples) for (1 + d) T and channel 1 for (1 - d) T, with
# d = 2 DUTY_ERROR. The waveform's coefficient at m / NT is then exactly
#   (H0 Y0 + H1 Y1) / N,  H0 = (1 - e^-j(1+d)w) / jw,  H1 = (e^-j(1+d)w - e^-j2w) / jw
# where w = 2 pi m / N and Y0, Y1 are the channels' N/2-point DFTs at m mod N/2.
proc loop::coefficients {values {duty_error 0}} {
    variable pi
    set count [llength $values]
    if {$count < 8 || ($count & ($count - 1))} {
        return -code error "the loop takes a record of a power of two samples, not $count"
    }
    if {![string is double -strict $duty_error] || abs($duty_error) >= 0.25} {
        return -code error "duty-cycle error '$duty_error' is not a number below 0.25"
    }
    set even {}
    set odd {}
    foreach {a b} $values {
        lappend even $a
        lappend odd $b
    }
    set half [expr {$count / 2}]
    set y0 [math::fourier::dft $even]
    set y1 [math::fourier::dft $odd]
    set d [expr {2.0 * $duty_error}]
    set result {}
    for {set m 0} {$m <= $half} {incr m} {
        lassign [lindex $y0 [expr {$m % $half}]] r0 i0
        lassign [lindex $y1 [expr {$m % $half}]] r1 i1
        if {$m == 0} {
            lappend result [list [expr {((1 + $d) * $r0 + (1 - $d) * $r1) / $count}] \
                [expr {((1 + $d) * $i0 + (1 - $d) * $i1) / $count}]]
            continue
        }
        set w [expr {2 * $pi * $m / $count}]
        # e^-j(1+d)w, e^-j2w
        set ca [expr {cos((1 + $d) * $w)}]
        set sa [expr {-sin((1 + $d) * $w)}]
        set cb [expr {cos(2 * $w)}]
        set sb [expr {-sin(2 * $w)}]
        # (x + jy) / jw = (y - jx) / w
        set h0r [expr {(0 - $sa) / $w}]
        set h0i [expr {-(1 - $ca) / $w}]
        set h1r [expr {($sa - $sb) / $w}]
        set h1i [expr {-($ca - $cb) / $w}]
        lappend result [list [expr {($h0r * $r0 - $h0i * $i0 + $h1r * $r1 - $h1i * $i1) / $count}] \
            [expr {($h0r * $i0 + $h0i * $r0 + $h1r * $i1 + $h1i * $r1) / $count}]]
    }
    return $result
}

# Power in bins 0 ... N/2 of the held output, each bin as the real tone it stands for
proc loop::spectrum {values {duty_error 0}} {
    set half [expr {[llength $values] / 2}]
    set power {}
    set m 0
    foreach bin [coefficients $values $duty_error] {
        lassign $bin re im
        lappend power [expr {($m == 0 || $m == $half ? 1 : 2) * ($re * $re + $im * $im)}]
        incr m
    }
    return $power
}

# power in bins 0 ... N/2 of the sequence itself
proc loop::sequence_power {values} {
    set count [llength $values]
    if {$count < 8 || ($count & ($count - 1))} {
        return -code error "the loop takes a record of a power of two samples, not $count"
    }
    set half [expr {$count / 2}]
    set power {}
    set m 0
    foreach bin [lrange [math::fourier::dft $values] 0 $half] {
        lassign $bin re im
        set scale [expr {$m == 0 || $m == $half ? 1 : 2}]
        lappend power [expr {$scale * ($re * $re + $im * $im) / double($count) / $count}]
        incr m
    }
    return $power
}

# last in-band bin
proc loop::band_edge {power osr} {
    set count [expr {2 * ([llength $power] - 1)}]
    expr {int(floor($count / (2.0 * $osr)))}
}

# in-band power without DC
proc loop::band_power {power osr {skip {}}} {
    set sum 0.0
    for {set m 1} {$m <= [band_edge $power $osr]} {incr m} {
        if {$m ni $skip} {
            set sum [expr {$sum + [lindex $power $m]}]
        }
    }
    return $sum
}

# in-band SNDR
proc loop::sndr {power cycles osr} {
    if {![string is integer -strict $cycles] || $cycles < 1 || $cycles > [band_edge $power $osr]} {
        return -code error "the tone's bin '$cycles' is not in the band at OSR $osr"
    }
    set signal [lindex $power $cycles]
    set rest [band_power $power $osr [list $cycles]]
    if {!($signal > 0) || !($rest > 0)} {
        return -code error "no SNDR: tone power $signal, power of the rest of the band $rest"
    }
    expr {10 * log10($signal / $rest)}
}

# The tone over its image at fs/2 - fin. The image is the part of that bin which DUTY_ERROR adds,
# the difference of its coefficients with and without the error. Near fs/2 the shaped noise in a
# bin of a 4096-point record lies only a few dB under the spur, so the bin's own power would not do.
proc loop::spur {values cycles duty_error} {
    set half [expr {[llength $values] / 2}]
    if {![string is integer -strict $cycles] || $cycles < 1 || $cycles >= $half} {
        return -code error "the tone's bin '$cycles' is not below half the rate"
    }
    set skewed [coefficients $values $duty_error]
    set clean [coefficients $values 0]
    set image [expr {$half - $cycles}]
    lassign [lindex $skewed $cycles] re im
    set signal [expr {$re * $re + $im * $im}]
    lassign [lindex $skewed $image] re im
    lassign [lindex $clean $image] re0 im0
    set spur [expr {($re - $re0) ** 2 + ($im - $im0) ** 2}]
    if {!($signal > 0) || !($spur > 0)} {
        return -code error "no spur figure: tone power $signal, power added at fs/2 - fin $spur"
    }
    expr {10 * log10($signal / $spur)}
}

# the paper's equation (1), DUTY_ERROR 0.01 for 51%
proc loop::equation1 {order osr duty_error} {
    variable pi
    expr {10 * log10(1 + pow(2, 2 * $order + 2) * (2 * $order + 1) * $duty_error ** 2
                     * pow($osr, 2 * $order) / pow($pi, 2 * $order))}
}

# the paper's equation (11)
proc loop::equation11 {fin dt} {
    variable pi
    expr {20 * log10(1.0 / ($pi * $fin * $dt))}
}

# in-band quantization noise in LSB^2
proc loop::mash_noise {order osr} {
    variable pi
    expr {pow($pi, 2 * $order) / (12.0 * (2 * $order + 1) * pow($osr, 2 * $order + 1))}
}

# codes to levels
proc loop::map_levels {codes levels} {
    if {[llength $levels] != 16} {
        return -code error "the level table has [llength $levels] entries, not 16"
    }
    set values {}
    foreach code $codes {
        lappend values [lindex $levels $code]
    }
    return $values
}

# level file: "CODE LEVEL" lines for codes 0 ... 15, # comments
proc loop::read_levels {file} {
    if {![file exists $file]} {
        return -code error "level file $file does not exist"
    }
    if {[catch {open $file r} channel]} {
        return -code error "level file $file cannot be read: $channel"
    }
    set text [read $channel]
    close $channel
    set table [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[llength [split [regsub -all {\s+} $line " "] " "]] != 2
            || ![regexp {^(\d+)\s+(\S+)$} $line -> code level]
            || ![string is double -strict $level]
            || [string match -nocase "*n*" $level]} {
            return -code error "level file $file, line $number: '$line' is not a code and a number"
        }
        scan $code %d code
        if {$code > 15} {
            return -code error "level file $file, line $number: code $code lies outside 0 ... 15"
        }
        if {[dict exists $table $code]} {
            return -code error "level file $file, line $number: code $code is given twice"
        }
        dict set table $code $level
    }
    if {[dict size $table] != 16} {
        return -code error "level file $file holds [dict size $table] levels, not 16 (codes 0 ... 15)"
    }
    set levels {}
    for {set code 0} {$code < 16} {incr code} {
        lappend levels [dict get $table $code]
    }
    return $levels
}

proc loop::write_levels {file levels header} {
    if {[llength $levels] != 16} {
        return -code error "the level table has [llength $levels] entries, not 16"
    }
    set text ""
    foreach line [split [string trim $header] \n] {
        append text [string trimright "# $line"]\n
    }
    set code 0
    foreach level $levels {
        append text [format "%2d %.9g\n" $code $level]
        incr code
    }
    set channel [open $file.partial w]
    puts -nonewline $channel $text
    close $channel
    file rename -force $file.partial $file
}

# sndr_db and sndr_dce_db on the low tone, spur_db on the band-edge tone with the duty-cycle error
proc loop::run {levels {decode modulator::decode}} {
    variable tone_cycles
    variable osr
    variable duty_error
    set edge_cycles [edge_cycles $osr]
    set values [map_levels [codes $tone_cycles $decode] $levels]
    set power [spectrum $values 0]
    set result [dict create sndr_db [sndr $power $tone_cycles $osr]]
    dict set result sndr_dce_db [sndr [spectrum $values $duty_error] $tone_cycles $osr]
    set edge [map_levels [codes $edge_cycles $decode] $levels]
    dict set result spur_db [spur $edge $edge_cycles $duty_error]
    dict set result power $power
    return $result
}

proc loop::ideal_levels {bits} {
    set levels {}
    for {set code 0} {$code < (1 << $bits)} {incr code} {
        lappend levels $code
    }
    return $levels
}

# One option of Table I on a band-edge tone. By default the tone fills the option's clamp range.
# theory_db leaves out the 8-bit input's own rounding.
proc loop::table1_option {order bits osr {amplitude ""}} {
    variable record
    variable duty_error
    lassign [clamp_range $order $bits] low high
    set centre [expr {($low + $high) / 2.0}]
    if {$amplitude eq ""} {
        set amplitude [expr {($high - $low) / 2.0 - 0.5}]
    }
    set cycles [edge_cycles $osr]
    set samples [tone $record $cycles $amplitude $centre]
    set codes [periodic [list loop::mash_any $order $bits] {} $samples]
    set values [map_levels_any $codes [ideal_levels $bits]]
    set ideal [sndr [spectrum $values 0] $cycles $osr]
    set dce [sndr [spectrum $values $duty_error] $cycles $osr]
    set lsb [expr {1 << (8 - $bits)}]
    set theory [expr {10 * log10(($amplitude / $lsb) ** 2 / 2 / [mash_noise $order $osr])}]
    dict create cycles $cycles amplitude $amplitude ideal_db $ideal dce_db $dce \
        loss_db [expr {$ideal - $dce}] equation1_db [equation1 $order $osr $duty_error] \
        theory_db $theory
}

# band-edge tone, the largest odd count of cycles in band
proc loop::edge_cycles {osr} {
    variable record
    set cycles [expr {int(floor($record / (2.0 * $osr)))}]
    expr {$cycles % 2 ? $cycles : $cycles - 1}
}

# In-band power that the modulator's own error gains from DUTY_ERROR, in dB. This is the loss of
# equation (1), which has no input rounding in its noise.
proc loop::modulator_dce_loss {order bits osr duty_error} {
    variable record
    lassign [clamp_range $order $bits] low high
    set centre [expr {($low + $high) / 2.0}]
    set amplitude [expr {($high - $low) / 2.0 - 0.5}]
    set cycles [edge_cycles $osr]
    set samples [tone $record $cycles $amplitude $centre]
    set codes [periodic [list loop::mash_any $order $bits] {} $samples]
    set lsb [expr {double(1 << (8 - $bits))}]
    set error {}
    foreach x $samples code $codes {
        set x [expr {$x < $low ? $low : $x > $high ? $high : $x}]
        lappend error [expr {$code - $x / $lsb}]
    }
    set clean [band_power [spectrum $error 0] $osr]
    set skewed [band_power [spectrum $error $duty_error] $osr]
    expr {10 * log10($skewed / $clean)}
}

# in-band power of the modulator's own error on the sign-off tone, LSB^2
proc loop::modulator_noise {{decode modulator::decode}} {
    variable record
    variable tone_cycles
    variable amplitude
    variable centre
    variable osr
    set samples [tone $record $tone_cycles $amplitude $centre]
    set error {}
    foreach x $samples code [codes $tone_cycles $decode] {
        lappend error [expr {$code - [modulator::clamp $x] / 16.0}]
    }
    band_power [sequence_power $error] $osr
}

# Table I beside the paper's rows. COMMON is the amplitude that the order-3 clamp allows, run for
# every option as well.
proc loop::report_table1 {paper {common 71}} {
    variable duty_error
    set text "Table I: ideal SNDR in dB at OSR 5 ... 7, band-edge tone, and the loss from a duty cycle of\n"
    append text "[format %g [expr {50 + 100 * $duty_error}]]% on the half-rate clock; the paper's figures beside the loop's\n\n"
    set row "%-3s %-5s %-10s %-4s | %6s %6s %6s %6s | %5s %5s %5s %5s | %5s %5s\n"
    append text [format $row opt order fs/OSR bits paper loop common theory paper eq(1) loop error paper loop]
    append text [format "%-3s %-5s %-10s %-4s | %-27s | %-23s | %-11s\n" "" "" "" "" \
        "ideal SNDR (dB)" "loss (dB)" "eff. SNDR"]
    set rows {}
    foreach entry $paper {
        dict with entry {}
        set ours [table1_option $order $bits $osr]
        set shared [table1_option $order $bits $osr $common]
        set error [modulator_dce_loss $order $bits $osr $duty_error]
        append text [format [string map {%6s %6.1f %5s %5.1f} $row] \
            $option $order $fs_ghz/$osr $bits $ideal_db [dict get $ours ideal_db] \
            [dict get $shared ideal_db] [dict get $ours theory_db] $loss_db \
            [dict get $ours equation1_db] [dict get $ours loss_db] $error $effective_db [dict get $ours dce_db]]
        lappend rows [dict merge $entry [dict create loop $ours common $shared error_loss_db $error]]
    }
    append text "\nloop: each option's tone fills its own clamp range less half an input LSB at each end\n"
    append text "common: every option's tone has $common input LSBs, what the order-3 clamp allows\n"
    append text "theory: the quantization noise formula for the loop's tone, without the input's 8-bit rounding\n"
    append text "error: the loss of the modulator's own error, without the input's 8-bit rounding\n"
    list $text $rows
}

proc loop::map_levels_any {codes levels} {
    set values {}
    foreach code $codes {
        lappend values [lindex $levels $code]
    }
    return $values
}

# spectrum picture, dB below the tone
proc loop::plot {power cycles osr file title} {
    variable fs
    if {[auto_execok gnuplot] eq ""} {
        return -code error "gnuplot is not on PATH, so no picture can be drawn"
    }
    set count [expr {2 * ([llength $power] - 1)}]
    set tone [lindex $power $cycles]
    if {!($tone > 0)} {
        return -code error "no tone at bin $cycles to draw the spectrum against"
    }
    set data $file.data.partial
    set channel [open $data w]
    for {set m 1} {$m < [llength $power]} {incr m} {
        set value [expr {max([lindex $power $m], 1e-30 * $tone)}]
        puts $channel [format "%.6g %.4f" [expr {$m * $fs / $count / 1e6}] [expr {10 * log10($value / $tone)}]]
    }
    close $channel
    set edge [expr {$fs / (2.0 * $osr) / 1e6}]
    set script [join [list \
        "set terminal pngcairo size 900,500 font ',10'" \
        "set output '$file.partial'" \
        "set title \"[string map {\" '} $title]\"" \
        "set logscale x" \
        "set xrange \[[expr {$fs / $count / 1e6}]:[expr {$fs / 2e6}]\]" \
        "set yrange \[-140:10\]" \
        "set xlabel 'frequency (MHz)'" \
        "set ylabel 'power per bin (dB below the tone)'" \
        "set grid" \
        "set arrow from $edge, graph 0 to $edge, graph 1 nohead dashtype 2" \
        "set label 'band edge, OSR $osr' at $edge, graph 0.95 offset 1,0" \
        "plot '$data' using 1:2 with lines notitle"] \n]
    set code [catch {exec gnuplot << $script 2>@1} message]
    file delete $data
    if {$code || ![file exists $file.partial]} {
        file delete $file.partial
        return -code error "gnuplot failed: $message"
    }
    file rename -force $file.partial $file
    return $file
}
