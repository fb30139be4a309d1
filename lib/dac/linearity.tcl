# DNL and INL of the 16 DAC levels with the endpoint LSB, and the static bench's levels

source [file join [file dirname [file normalize [info script]]] .. spice.tcl]

namespace eval linearity {
    variable codes 16
}

proc linearity::number {value} {
    expr {[string is double -strict $value] && $value == $value && abs($value) < 1e300}
}

# LEVELS (codes 0 ... 15 in order, any unit) to a dict: lsb, dnl and inl (a value per code, dnl
# from code 1), dnl_lsb and inl_lsb (the largest magnitudes) and dnl_code and inl_code (where they
# lie, the higher code on a tie)
proc linearity::of {levels} {
    variable codes
    if {[llength $levels] != $codes} {
        return -code error "[llength $levels] levels, not $codes"
    }
    foreach level $levels {
        if {![number $level]} {
            return -code error "level '$level' is not a number"
        }
    }
    set lsb [expr {([lindex $levels end] - [lindex $levels 0]) / double($codes - 1)}]
    if {$lsb <= 0} {
        return -code error "the levels do not rise from code 0 to code [expr {$codes - 1}], so there is no endpoint LSB"
    }
    set dnl {}
    set inl {}
    set result [dict create lsb $lsb dnl_lsb 0.0 dnl_code 0 inl_lsb 0.0 inl_code 0]
    for {set code 0} {$code < $codes} {incr code} {
        set level [lindex $levels $code]
        set error [expr {($level - [lindex $levels 0]) / $lsb - $code}]
        lappend inl $error
        if {abs($error) >= [dict get $result inl_lsb]} {
            dict set result inl_lsb [expr {abs($error)}]
            dict set result inl_code $code
        }
        if {$code == 0} {
            continue
        }
        set error [expr {($level - [lindex $levels $code-1]) / $lsb - 1}]
        lappend dnl $error
        if {abs($error) >= [dict get $result dnl_lsb]} {
            dict set result dnl_lsb [expr {abs($error)}]
            dict set result dnl_code $code
        }
    }
    dict set result dnl $dnl
    dict set result inl $inl
    return $result
}

# The figures of the static bench's log: the 16 levels (uA) it printed as levelK_ua, and its own
# dnl_lsb, inl_lsb, lsb_ua, dnl_code and inl_code. A missing, doubled or garbled line fails.
proc linearity::bench_log {log} {
    variable codes
    set lines [spice::log_lines $log]
    set figures [ngspice::figures $lines]
    set names {}
    for {set code 0} {$code < $codes} {incr code} {
        lappend names level${code}_ua
    }
    lappend names dnl_lsb inl_lsb lsb_ua dnl_code inl_code
    foreach name $names {
        set count [llength [lsearch -all -regexp $lines "^\\s*$name\\s*="]]
        if {$count > 1} {
            return -code error "$log prints $name twice"
        }
        if {![dict exists $figures $name]} {
            return -code error "$log printed no $name"
        }
    }
    set result [dict create levels [lmap name [lrange $names 0 $codes-1] {dict get $figures $name}]]
    foreach name {dnl_lsb inl_lsb lsb_ua} {
        dict set result $name [dict get $figures $name]
    }
    foreach name {dnl_code inl_code} {
        set code [dict get $figures $name]
        if {$code != round($code) || $code < 0 || $code >= $codes} {
            return -code error "$log prints $name = $code, not a code"
        }
        dict set result $name [expr {int(round($code))}]
    }
    return $result
}
