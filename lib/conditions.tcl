# The specification's operating conditions: the unit current, the load per side and the sample rate

namespace eval conditions {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable keys {unit_current_ua load_ohm load_ff sample_rate_mhz}
    variable default [file join $root design conditions.tcl]
}

proc conditions::fail {file message} {
    return -code error -errorcode {CONDITIONS INVALID} "operating conditions $file: $message"
}

# Lines "KEY VALUE" of TEXT, every key of the list once with a positive number; FILE names the
# text in messages.
proc conditions::parse {text file} {
    variable keys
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
        if {$key ni $keys} {
            fail $file "line $number: unknown key '$key'"
        }
        if {[dict exists $result $key]} {
            fail $file "line $number: '$key' is given twice"
        }
        if {![string is double -strict $value] || !($value > 0) || $value >= 1e300} {
            fail $file "line $number: '$key' is '$value', not a positive number"
        }
        dict set result $key $value
    }
    foreach key $keys {
        if {![dict exists $result $key]} {
            fail $file "'$key' is missing"
        }
    }
    return $result
}

proc conditions::read {{file ""}} {
    variable default
    if {$file eq ""} {
        set file $default
    }
    if {[catch {open $file r} channel]} {
        fail $file "cannot be read"
    }
    set text [::read $channel]
    close $channel
    parse $text $file
}

# the conditions in SI units: iunit (A), rload (ohm), cload (F), tsample (s)
proc conditions::si {conditions} {
    dict create \
        iunit [expr {[dict get $conditions unit_current_ua] * 1e-6}] \
        rload [expr {double([dict get $conditions load_ohm])}] \
        cload [expr {[dict get $conditions load_ff] * 1e-15}] \
        tsample [expr {1e-6 / [dict get $conditions sample_rate_mhz]}]
}

# the .param line that every bench deck takes the conditions from
proc conditions::params {conditions} {
    set words {}
    dict for {name value} [si $conditions] {
        lappend words $name=[format %.10g $value]
    }
    return ".param [join $words]\n"
}

# the full-scale current of the 15 units (uA)
proc conditions::full_scale_ua {conditions {units 15}} {
    expr {$units * [dict get $conditions unit_current_ua]}
}

# A regular expression for VALUE as a number is written: 20 as 20 or 20.0, 0.5 as 0.5 or .5
proc conditions::number_pattern {value} {
    if {$value == round($value)} {
        return "[expr {wide(round($value))}](\\.0*)?"
    }
    set text [string trimright [format %.12f $value] 0]
    if {[string match 0.* $text]} {
        set text [string range $text 1 end]
        return "0?[string map {. \\.} $text]0*"
    }
    return "[string map {. \\.} $text]0*"
}

# VALUE in SI written with an exponent, normalised (4.7e-5) or in engineering form (47e-6)
proc conditions::exponent_pattern {value} {
    set exponent [expr {int(floor(log10($value) + 1e-9))}]
    set forms {}
    foreach step {1 3} {
        set e [expr {$step == 1 ? $exponent : int(floor($exponent / 3.0)) * 3}]
        set mantissa [expr {$value / pow(10, $e)}]
        set sign [expr {$e < 0 ? "-" : "\\+?"}]
        lappend forms "[number_pattern [expr {round($mantissa * 1e9) / 1e9}]]e${sign}0*[expr {abs($e)}]"
    }
    return "([join [lsort -unique $forms] |])"
}

# The spellings that count as a literal of CONDITIONS in code, each {WHAT PATTERN}: a value with its
# unit or SPICE scale, a value in SI with an exponent, and a bare number bound to a name that
# belongs to the condition. Values derived from them (the full scale, the half-rate clock) are not
# looked for.
proc conditions::patterns {conditions} {
    set current [dict get $conditions unit_current_ua]
    set load [dict get $conditions load_ohm]
    set cap [dict get $conditions load_ff]
    set rate [dict get $conditions sample_rate_mhz]
    set si [si $conditions]
    set end {(?![\w.])}
    set start {(^|[^\w.])}
    set result [list \
        "unit current" "${start}[number_pattern $current]( ?(uA|µA)|u)$end" \
        "unit current" "${start}[exponent_pattern [dict get $si iunit]]$end" \
        "unit current" "(iref|iunit|unit_current)\\w*\\s+\\x7b?[number_pattern $current]$end" \
        "unit current" "\\*\\s*[number_pattern $current]\\s*\\*" \
        "load resistance" "${start}[number_pattern $load] ?(ohm|Ω)$end" \
        "load resistance" "(ohm|load)\\w*\\s+\\x7b?[number_pattern $load]$end" \
        "load capacitance" "${start}[number_pattern $cap]( ?fF|f)$end" \
        "load capacitance" "${start}[exponent_pattern [dict get $si cload]]$end" \
        "load capacitance" "(farad|cap|cload)\\w*\\s+\\x7b?[exponent_pattern [dict get $si cload]]$end" \
        "sample rate" "${start}[number_pattern $rate]( ?(MHz|MS/s|Msps)|meg)$end" \
        "sample rate" "${start}[exponent_pattern [expr {$rate * 1e6}]]$end"]
    if {$load >= 1000} {
        lappend result "load resistance" "${start}[number_pattern [expr {$load / 1000.0}]]( ?(kohm|kΩ)|k)$end"
    }

    # a SPICE resistor, capacitor or current source whose value is the bare number in SI
    set element {^\s*}
    set nodes {\S*\s+\S+\s+\S+\s+}
    lappend result \
        "load resistance" "${element}R${nodes}([number_pattern $load]|[exponent_pattern $load])\s*$" \
        "load capacitance" "${element}C${nodes}[exponent_pattern [dict get $si cload]]\s*$" \
        "unit current" "${element}I${nodes}(dc\s+)?[exponent_pattern [dict get $si iunit]]\s*$"
    return $result
}

# Every line of FILES that holds a literal of CONDITIONS, as {FILE LINE WHAT TEXT}
proc conditions::literals {conditions files} {
    set patterns [patterns $conditions]
    set hits {}
    foreach file $files {
        if {[catch {open $file r} channel]} {
            return -code error "$file cannot be read"
        }
        set lines [split [::read $channel] \n]
        close $channel
        set number 0
        foreach line $lines {
            incr number
            foreach {what pattern} $patterns {
                if {[regexp -nocase -- $pattern $line]} {
                    lappend hits [list $file $number $what [string trim $line]]
                    break
                }
            }
        }
    }
    return $hits
}
