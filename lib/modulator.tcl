# Bit-exact model of the two-channel look-ahead MASH 1-1 modulator

namespace eval modulator {
    variable low 16
    variable high 223
}

# post-decode of channel 1's carry
proc modulator::decode {cf0 cl0 cl1} {
    expr {($cf0 && $cl1) || (!$cl0 && ($cf0 || $cl1))}
}

# One look-ahead step from the integrator state. MODULUS is 2^q, or 10 for the decimal example.
# DECODE is a command prefix that takes CF0, CL0 and CL1 and gives C1.
proc modulator::la_step {modulus state x0 x1 {decode modulator::decode}} {
    set cf0 [expr {($x0 + $x1) >= $modulus}]
    set xl [expr {($x0 + $x1) % $modulus}]
    set cl0 [expr {($state + $x0) >= $modulus}]
    set s0 [expr {($state + $x0) % $modulus}]
    set cl1 [expr {($state + $xl) >= $modulus}]
    set s1 [expr {($state + $xl) % $modulus}]
    set c1 [{*}$decode $cf0 $cl0 $cl1]
    if {$c1 ni {0 1}} {
        return -code error "decode '$decode' gave '$c1' for CF0 $cf0, CL0 $cl0, CL1 $cl1"
    }
    dict create xl $xl cf0 $cf0 s0 $s0 cl0 $cl0 s1 $s1 cl1 $cl1 c0 $cl0 c1 $c1
}

# the loop-unrolled reference step, channel 1 adding onto channel 0's sum
proc modulator::unrolled_step {modulus state x0 x1} {
    set s0 [expr {($state + $x0) % $modulus}]
    set c0 [expr {($state + $x0) >= $modulus}]
    set s1 [expr {($s0 + $x1) % $modulus}]
    set c1 [expr {($s0 + $x1) >= $modulus}]
    dict create s0 $s0 c0 $c0 s1 $s1 c1 $c1
}

# Every q-bit input pair and state through both steps. Returns a dict:
#   cases N  differ N  first {state x0 x1 la {...} unrolled {...}}  (first only where one differs)
#   carries {"CF0 CL0 CL1" {C1 values of the reference that occur}}  counts {"CF0 CL0 CL1" N}
proc modulator::enumerate {q {decode modulator::decode}} {
    if {![string is integer -strict $q] || $q < 1 || $q > 8} {
        return -code error "q must be a whole number from 1 to 8, not '$q'"
    }
    set modulus [expr {1 << $q}]
    set cases 0
    set differ 0
    set result [dict create]
    set carries [dict create]
    set counts [dict create]
    foreach key {{0 0 0} {0 0 1} {0 1 0} {0 1 1} {1 0 0} {1 0 1} {1 1 0} {1 1 1}} {
        dict set carries $key {}
        dict set counts $key 0
    }
    for {set state 0} {$state < $modulus} {incr state} {
        for {set x0 0} {$x0 < $modulus} {incr x0} {
            for {set x1 0} {$x1 < $modulus} {incr x1} {
                incr cases
                set la [la_step $modulus $state $x0 $x1 $decode]
                set unrolled [unrolled_step $modulus $state $x0 $x1]
                set key [list [dict get $la cf0] [dict get $la cl0] [dict get $la cl1]]
                set c1 [dict get $unrolled c1]
                dict incr counts $key
                if {$c1 ni [dict get $carries $key]} {
                    dict lappend carries $key $c1
                }
                foreach name {s0 s1 c0 c1} {
                    if {[dict get $la $name] != [dict get $unrolled $name]} {
                        if {!$differ} {
                            dict set result first [dict create state $state x0 $x0 x1 $x1 la $la unrolled $unrolled]
                        }
                        incr differ
                        break
                    }
                }
            }
        }
    }
    dict set result cases $cases
    dict set result differ $differ
    dict set result carries [dict map {key values} $carries {lsort $values}]
    dict set result counts $counts
    return $result
}

# Table II from an enumeration: one row per (CF0, CL0, CL1) with the carry that occurs, or X
proc modulator::table2 {enumeration} {
    set rows {}
    set case 0
    dict for {key values} [dict get $enumeration carries] {
        switch [llength $values] {
            0 {set c1 X}
            1 {set c1 $values}
            default {
                return -code error "CF0 CL0 CL1 = $key gives both carries, so C1 cannot be decoded"
            }
        }
        lappend rows [list $case {*}$key $c1]
        incr case
    }
    return $rows
}

proc modulator::clamp {x} {
    variable low
    variable high
    expr {$x < $low ? $low : $x > $high ? $high : $x}
}

# 15-bit thermometer code of Y as D1 ... D15
proc modulator::thermometer {y} {
    if {![string is integer -strict $y] || $y < 0 || $y > 15} {
        return -code error "output code '$y' lies outside 0 ... 15"
    }
    set bits {}
    for {set k 1} {$k <= 15} {incr k} {
        lappend bits [expr {$y >= $k}]
    }
    return $bits
}

# SAMPLES must be 8-bit values in pairs
proc modulator::check_samples {samples} {
    if {[llength $samples] % 2} {
        return -code error "the modulator takes samples in pairs, and [llength $samples] were given"
    }
    foreach x $samples {
        if {![string is integer -strict $x] || $x < 0 || $x > 255} {
            return -code error "input sample '$x' is not an 8-bit value"
        }
    }
}

# Runs the MASH 1-1 over SAMPLES (8-bit inputs in time order, an even count: channel 0 takes the
# even ones) from reset and returns the output codes in the same order. Each code is x_MSB + C1 +
# C2 - C2' of its clamped input, and a code outside 0 ... 15 is an error.
proc modulator::mash {samples {decode modulator::decode}} {
    dict get [mash_from {0 0 0} $samples $decode] codes
}

# The same from STATE, a list of the first integrator, the second integrator and the second stage's
# channel-1 carry of the step before (reset is {0 0 0}). Returns a dict: codes, and state after the
# last sample in the same form.
proc modulator::mash_from {state samples {decode modulator::decode}} {
    check_samples $samples
    if {[llength $state] != 3} {
        return -code error "modulator state '$state' is not three values"
    }
    lassign $state first second carry21_last
    foreach {value top} [list $first 15 $second 15 $carry21_last 1] {
        if {![string is integer -strict $value] || $value < 0 || $value > $top} {
            return -code error "modulator state '$state' holds '$value', outside 0 ... $top"
        }
    }
    set codes {}
    foreach {x0 x1} $samples {
        set x0 [clamp $x0]
        set x1 [clamp $x1]
        set stage1 [la_step 16 $first [expr {$x0 % 16}] [expr {$x1 % 16}] $decode]
        set stage2 [la_step 16 $second [dict get $stage1 s0] [dict get $stage1 s1] $decode]
        set first [dict get $stage1 s1]
        set second [dict get $stage2 s1]
        set y0 [expr {$x0 / 16 + [dict get $stage1 c0] + [dict get $stage2 c0] - $carry21_last}]
        set y1 [expr {$x1 / 16 + [dict get $stage1 c1] + [dict get $stage2 c1] - [dict get $stage2 c0]}]
        set carry21_last [dict get $stage2 c1]
        foreach y [list $y0 $y1] {
            if {$y < 0 || $y > 15} {
                return -code error "output code $y at sample [llength $codes] lies outside 0 ... 15"
            }
            lappend codes $y
        }
    }
    dict create codes $codes state [list $first $second $carry21_last]
}

# A coherent tone of COUNT 8-bit samples, CYCLES periods of AMPLITUDE LSBs about CENTRE. The default
# centre is the middle of the clamp range, and 127.5 with an amplitude of 127.5 gives a full-scale sine.
proc modulator::tone {count cycles amplitude {centre 119.5}} {
    set samples {}
    set pi [expr {acos(-1)}]
    for {set n 0} {$n < $count} {incr n} {
        lappend samples [expr {int(round($centre + $amplitude * sin(2 * $pi * $cycles * $n / $count)))}]
    }
    return $samples
}
