# Flat netlists that Magic extracts, and the hand checks of the DAC's extracted view

namespace eval extracted {}

# SPICE number with an optional scale suffix
proc extracted::number {text} {
    if {[string is double -strict $text]} {
        return [expr {double($text)}]
    }
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
    if {[regexp -nocase {^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(t|g|meg|k|m|u|n|p|f|a)$} $text -> mantissa suffix]} {
        return [expr {$mantissa * [dict get $scales [string tolower $suffix]]}]
    }
    return -code error "'$text' is not a number"
}

# the lines of FILE, or an error that names it as WHAT
proc extracted::lines {file what} {
    if {![file readable $file]} {
        return -code error "$what $file cannot be read"
    }
    set channel [open $file r]
    set text [::read $channel]
    close $channel
    split $text \n
}

# Reads FILE: a dict of ports, devices {NAME NODES MODEL}, capacitors and resistors {A B VALUE}.
proc extracted::read {file} {
    set lines [lines $file "extracted netlist"]
    set ports {}
    set devices {}
    set capacitors {}
    set resistors {}
    set number 0
    foreach line $lines {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[catch {llength $line}]} {
            return -code error "$file, line $number: cannot be read: $line"
        }
        set first [string toupper [string index $line 0]]
        if {[regexp -nocase {^\.subckt\s+\S+\s*(.*)$} $line -> names]} {
            set ports $names
            continue
        }
        if {[regexp -nocase {^\.ends?\M} $line]} {
            continue
        }
        switch -- $first {
            C - R {
                if {[llength $line] != 4} {
                    return -code error "$file, line $number: a [expr {$first eq "C" ? "capacitor" : "resistor"}] needs two nodes and a value: $line"
                }
                lassign $line name a b text
                if {[catch {number $text} value]} {
                    return -code error "$file, line $number: $value"
                }
                if {$first eq "C"} {
                    lappend capacitors [list $a $b $value]
                } else {
                    lappend resistors [list $a $b $value]
                }
            }
            X {
                set model [lsearch -inline -regexp [lrange $line 1 end] {^sky130_}]
                if {$model eq ""} {
                    return -code error "$file, line $number: a device with no kit model: $line"
                }
                set at [lsearch -exact $line $model]
                set parameters {}
                foreach pair [lrange $line $at+1 end] {
                    if {![regexp {^(\w+)=(\S+)$} $pair -> key text] || [catch {number $text} value]} {
                        return -code error "$file, line $number: '$pair' is not a device parameter"
                    }
                    dict set parameters $key $value
                }
                lappend devices [list [lindex $line 0] [lrange $line 1 $at-1] $model $parameters]
            }
            default {
                return -code error "$file, line $number: cannot be read: $line"
            }
        }
    }
    if {$ports eq ""} {
        return -code error "extracted netlist $file has no .subckt line"
    }
    return [dict create ports $ports devices $devices capacitors $capacitors resistors $resistors]
}

# A node belongs to NET when it is the net or, with wire resistance, one of its pieces (NET__...).
proc extracted::piece {node net} {
    expr {[string equal -nocase $node $net] || [string match -nocase "${net}__*" $node]}
}

proc extracted::member {node nets} {
    foreach net $nets {
        if {[piece $node $net]} {
            return 1
        }
    }
    return 0
}

proc extracted::nodes {netlist} {
    set found {}
    foreach device [dict get $netlist devices] {
        foreach node [lindex $device 1] {
            dict set found $node 1
        }
    }
    foreach key {capacitors resistors} {
        foreach element [dict get $netlist $key] {
            dict set found [lindex $element 0] 1
            dict set found [lindex $element 1] 1
        }
    }
    dict keys $found
}

# Total capacitance (F) between any piece of the nets in GROUP and any piece of those in OTHER.
# A net that the netlist does not hold at all is an error, never a coupling of zero.
proc extracted::coupling {netlist group other} {
    set nodes [nodes $netlist]
    foreach net [concat $group $other] {
        if {[lsearch -exact -nocase $nodes $net] < 0 && [lsearch -glob -nocase $nodes "${net}__*"] < 0} {
            return -code error "the extracted netlist has no net $net"
        }
    }
    set total 0.0
    foreach element [dict get $netlist capacitors] {
        lassign $element a b value
        if {([member $a $group] && [member $b $other]) || ([member $b $group] && [member $a $other])} {
            set total [expr {$total + $value}]
        }
    }
    return $total
}

# source nodes of the devices of MODEL whose gate is on GATE and one of whose channel ends is on DRAIN
proc extracted::sources {netlist model drain gate} {
    set found {}
    foreach device [dict get $netlist devices] {
        lassign $device name nodes kind
        if {$kind ne $model || [llength $nodes] != 4} {
            continue
        }
        lassign $nodes first middle last
        if {![piece $middle $gate]} {
            continue
        }
        if {[piece $first $drain]} {
            lappend found $last
        } elseif {[piece $last $drain]} {
            lappend found $first
        }
    }
    if {$found eq ""} {
        return -code error "the extracted netlist has no $model with its gate on $gate and a channel end on $drain"
    }
    return $found
}

# the first value of a line of Magic's technology file that starts with WORDS
proc extracted::tech_value {techfile words} {
    set text [join [lines $techfile "technology file"] \n]
    set pattern "^\\s*[join [lmap word $words {regsub -all {[][()*.+?^$\\|{}]} $word {\\&}}] {\s+}]\\s+(\\S+)"
    if {![regexp -line -- $pattern $text -> value] || ![string is double -strict $value]} {
        return -code error "technology file $techfile has no '[join $words]' line with a number"
    }
    return $value
}

# Magic's coupling of a metal crossing over a lower one: area (aF/um2), the upper wire's edges
# over the lower (aF/um) and the lower wire's edges under the upper (aF/um)
proc extracted::crossing_coefficients {techfile lower upper} {
    set lower_type "all$lower"
    set upper_type "all$upper"
    set lower_plane [dict get {m1 metal1 m2 metal2 m3 metal3 m4 metal4} $lower]
    set upper_plane [dict get {m1 metal1 m2 metal2 m3 metal3 m4 metal4} $upper]
    dict create \
        area [tech_value $techfile [list defaultoverlap $upper_type $upper_plane $lower_type $lower_plane]] \
        upper_edge [tech_value $techfile [list defaultsideoverlap $upper_type $upper_plane $lower_type $lower_plane]] \
        lower_edge [tech_value $techfile [list defaultsideoverlap $lower_type $lower_plane $upper_type $upper_plane]]
}

# Hand estimate (F) of COUNT right-angle crossings of a lower wire under an upper one: the
# overlap's area and its four edges, each edge over the other wire's surface on one side.
proc extracted::crossing_estimate {count lower_width upper_width coefficients} {
    foreach value [list $count $lower_width $upper_width] {
        if {![string is double -strict $value] || $value <= 0} {
            return -code error "a crossing needs a positive count and widths, not '$value'"
        }
    }
    set area [expr {$lower_width * $upper_width * [dict get $coefficients area]}]
    set edges [expr {2 * $lower_width * [dict get $coefficients upper_edge] \
        + 2 * $upper_width * [dict get $coefficients lower_edge]}]
    expr {$count * ($area + $edges) * 1e-18}
}

# sheet resistance (ohm/sq) of a metal in Magic's first extraction style
proc extracted::sheet_resistance {techfile layer} {
    set plane [dict get {m1 metal1 m2 metal2 m3 metal3 m4 metal4} $layer]
    expr {[tech_value $techfile [list resist "(all$layer)/$plane"]] / 1000.0}
}

# Resistance per um (ohm/um) of a bus drawn on several layers side by side: {LAYER WIDTH ...}
proc extracted::bus_resistance {techfile layers} {
    set conductance 0.0
    foreach {layer width} $layers {
        if {![string is double -strict $width] || $width <= 0} {
            return -code error "bus width on $layer must be positive, not '$width'"
        }
        set conductance [expr {$conductance + $width / [sheet_resistance $techfile $layer]}]
    }
    if {$conductance == 0} {
        return -code error "a bus needs at least one layer"
    }
    expr {1.0 / $conductance}
}

# Hand figure of the drop along a bus from FROM to TO (um), both on the far side of its
# ground tie from TO's point of view: each sink {POSITION CURRENT} beyond FROM adds its
# current over the part of the way that it flows through.
proc extracted::bus_drop {sinks from to ohm_per_um} {
    if {$to == $from} {
        return 0.0
    }
    set direction [expr {$to > $from ? 1 : -1}]
    set drop 0.0
    foreach sink $sinks {
        lassign $sink position current
        set beyond [expr {($position - $from) * $direction}]
        if {$beyond <= 0} {
            continue
        }
        set reach [expr {min($beyond, ($to - $from) * $direction)}]
        set drop [expr {$drop + $current * $reach * $ohm_per_um}]
    }
    return $drop
}

# 1 when MEASURED lies within TOLERANCE (a fraction) of ESTIMATE
proc extracted::within {measured estimate tolerance} {
    if {![string is double -strict $measured] || ![string is double -strict $estimate] || $estimate == 0} {
        return -code error "cannot compare '$measured' with the estimate '$estimate'"
    }
    expr {abs($measured / $estimate - 1) <= $tolerance}
}

# the drawn sizes that layout/dac.tcl writes beside its GDS
proc extracted::drawn {file} {
    set lines [lines $file "drawn sizes"]
    set figures {}
    set number 0
    foreach line $lines {
        incr number
        if {[regexp {^\s*(#|$)} $line]} {
            continue
        }
        if {[catch {llength $line} count] || $count < 2} {
            return -code error "$file, line $number: cannot be read: $line"
        }
        dict set figures [lindex $line 0] [lrange $line 1 end]
    }
    foreach key {pitch_um vss_m1_width_um vss_m3_width_um vbn_width_um d_width_um d_crossings unit_centres_um} {
        if {![dict exists $figures $key]} {
            return -code error "drawn sizes $file have no $key"
        }
    }
    return $figures
}
