# The sizer's targets and margins from design/

source [file join [file dirname [file normalize [info script]]] .. spice.tcl]

namespace eval design {
    # key, number of values, and the test each value must pass
    variable keys {
        sigma_fraction    1 positive
        headroom_v        1 positive
        ratio_pct         1 positive
        m1_lengths        * positive
        m1_widths         3 positive
        m1_fingers        1 count
        bias_fraction     1 positive
        confirm_copies    1 count
        confirm_band      2 positive
        confirm_pooled_band 2 positive
        seed              1 count
        fit_sizes         * pair
        fit_copies        1 count
        fit_tolerance_pct 1 positive
        vdrv_lengths       * positive
        switch_widths      3 positive
        switch_von_v       1 positive
        switch_overdrive_v 1 positive
        cascode_sizes      * pair
        settle_fraction    1 positive
        rout_factor        1 positive
        vcasc_lengths      * positive
        oxide_margin_v     1 positive
        vbn_coupling_ff    1 positive
        vbn_kick_lsb       1 positive
        nodeset_vdrv_v     1 positive
        nodeset_vcasc_v    1 positive
    }
}

proc design::fail {file message} {
    return -code error -errorcode {DESIGN INVALID} "design margins $file: $message"
}

proc design::valid {test value} {
    switch -- $test {
        positive {
            return [expr {[string is double -strict $value] && $value > 0}]
        }
        count {
            return [expr {[string is integer -strict $value] && $value > 0}]
        }
        pair {
            if {[catch {llength $value} size] || $size != 2} {
                return 0
            }
            foreach number $value {
                if {![valid positive $number]} {
                    return 0
                }
            }
            return 1
        }
    }
}

# Lines "KEY VALUE", where VALUE is one number or a Tcl list; # starts a comment line. With
# LIMITS, the targets that follow a row of the specification are added in its units:
# sigma_target_pct from the unit_mismatch row and settle_target_ns from the settling row.
proc design::read {file {limits ""}} {
    variable keys
    set specs {}
    foreach {key count test} $keys {
        dict set specs $key [list $count $test]
    }
    if {![file readable $file]} {
        fail $file "cannot be read"
    }
    set channel [open $file r]
    set text [::read $channel]
    close $channel
    set result {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[regexp {^\s*(#|$)} $line]} {
            continue
        }
        if {[catch {lrange $line 0 end} words] || [llength $words] != 2} {
            fail $file "line $number, '$line', is not a key and one value"
        }
        lassign $words key value
        if {![dict exists $specs $key]} {
            fail $file "line $number: unknown key '$key'"
        }
        if {[dict exists $result $key]} {
            fail $file "line $number: '$key' is given twice"
        }
        lassign [dict get $specs $key] count test
        set values [expr {$count == 1 ? [list $value] : $value}]
        if {[catch {llength $values} size] || ($count ne "*" && $size != $count) || $size == 0} {
            fail $file "line $number: '$key' needs [expr {$count eq "*" ? "a list" : "$count value(s)"}], not '$value'"
        }
        foreach item $values {
            if {![valid $test $item]} {
                fail $file "line $number: '$key' has '$item', which is not a [dict get {positive "positive number" count "positive whole number" pair "pair of positive numbers"} $test]"
            }
        }
        dict set result $key $value
    }
    foreach key [dict keys $specs] {
        if {![dict exists $result $key]} {
            fail $file "'$key' is missing"
        }
    }
    foreach key {confirm_band confirm_pooled_band} {
        lassign [dict get $result $key] low high
        if {$low >= 1 || $high <= 1} {
            fail $file "$key must hold 1 between its edges, not '$low $high'"
        }
    }
    foreach key {m1_widths switch_widths} {
        lassign [dict get $result $key] first last step
        if {$last < $first} {
            fail $file "$key runs from $first down to $last"
        }
    }
    if {[dict get $result vbn_kick_lsb] >= 0.5} {
        fail $file "vbn_kick_lsb must lie below the settling band's 1/2 LSB, not '[dict get $result vbn_kick_lsb]'"
    }
    if {[llength [dict get $result cascode_sizes]] < 2} {
        fail $file "cascode_sizes needs at least two sizes, to cap the gate area from their settling"
    }
    foreach key {sigma_fraction settle_fraction} {
        if {[dict get $result $key] >= 1} {
            fail $file "$key must lie below 1, so that the target stays inside its row, not '[dict get $result $key]'"
        }
    }
    if {$limits ne ""} {
        set result [targets $result $limits]
    }
    return $result
}

# the margins with the targets of the rows they follow, in the rows' own units
proc design::targets {margins limits} {
    foreach {target fraction row bound} {
        sigma_target_pct sigma_fraction unit_mismatch max
        settle_target_ns settle_fraction settling max
    } {
        set spec [spice::spec $limits $row]
        if {![dict exists $spec $bound]} {
            return -code error "limits file $limits: row $row has no $bound, which [string map {_fraction ""} $fraction]'s target follows"
        }
        dict set margins $target [expr {[dict get $margins $fraction] * [dict get $spec $bound]}]
    }
    return $margins
}
