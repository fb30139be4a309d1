# Layout check of the DAC column: cell order about the reference, dummies, guard ring, gradient error

source [file join [file dirname [info script]] extracted.tcl]

namespace eval layout_check {
    variable units 15
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
}

proc layout_check::python {} {
    global env
    if {[info exists env(PYTHON_EXE)] && $env(PYTHON_EXE) ne ""} {
        return $env(PYTHON_EXE)
    }
    return python3
}

# the geometry script's facts about GDS
proc layout_check::geometry {gds {options {}}} {
    variable root
    set script [file join $root layout check.py]
    if {[catch {exec [python] $script $gds {*}$options 2>@1} output]} {
        set lines [split [string trim $output] \n]
        set said [lsearch -all -inline -glob $lines "layout-check: *"]
        if {[llength $said]} {
            return -code error [string range [lindex $said end] [string length "layout-check: "] end]
        }
        return -code error "the geometry script failed on $gds: [lindex $lines end]"
    }
    parse $output
}

proc layout_check::number {word line} {
    if {![string is double -strict $word] || [regexp -nocase {nan|inf} $word]} {
        return -code error "unparsed line in the geometry report: $line"
    }
    return $word
}

# The report has one fact a line and ends with "end". Any other line is an error, as is a
# report without its pitch, its ring lines or its end.
proc layout_check::parse {text} {
    set facts [dict create cells {} unplaced {} ring {} outside {} ring_net ""]
    set ended 0
    foreach line [split [string trim $text] \n] {
        set words [regexp -all -inline {\S+} $line]
        if {$ended} {
            return -code error "unparsed line in the geometry report after its end: $line"
        }
        switch -- [lindex $words 0] {
            pitch {
                if {[llength $words] != 2} {
                    return -code error "unparsed line in the geometry report: $line"
                }
                dict set facts pitch [number [lindex $words 1] $line]
            }
            cell {
                if {[llength $words] != 7 || ![string is integer -strict [lindex $words 1]]
                        || [lindex $words 3] ni {unit reference}} {
                    return -code error "unparsed line in the geometry report: $line"
                }
                lassign $words - slot x kind d vbn label
                dict lappend facts cells [dict create slot $slot x [number $x $line] kind $kind \
                    d $d vbn $vbn label $label]
            }
            unplaced {
                if {[llength $words] < 6} {
                    return -code error "unparsed line in the geometry report: $line"
                }
                lassign $words - x y kind label
                dict lappend facts unplaced [dict create x [number $x $line] y [number $y $line] \
                    kind $kind label $label why [join [lrange $words 5 end]]]
            }
            ring {
                set layer [lindex $words 1]
                set state [lindex $words 2]
                if {$layer eq "net" && [llength $words] == 3} {
                    dict set facts ring_net $state
                } elseif {$layer in {tap li met1} && $state in {closed missing} && [llength $words] == 3} {
                    dict set facts ring $layer state $state
                } elseif {$layer in {tap li met1} && $state eq "open" && [llength $words] == 8
                        && [lindex $words 3] in {west east south north}} {
                    foreach word [lrange $words 4 end] {
                        number $word $line
                    }
                    dict set facts ring $layer state open
                    set gaps [expr {[dict exists $facts ring $layer gaps] ? [dict get $facts ring $layer gaps] : {}}]
                    dict set facts ring $layer gaps [lappend gaps [lrange $words 3 end]]
                } else {
                    return -code error "unparsed line in the geometry report: $line"
                }
            }
            outside {
                if {[llength $words] != 5} {
                    return -code error "unparsed line in the geometry report: $line"
                }
                dict lappend facts outside [lmap word [lrange $words 1 end] {number $word $line}]
            }
            devices {
                if {[llength $words] != 2 || ![string is integer -strict [lindex $words 1]]} {
                    return -code error "unparsed line in the geometry report: $line"
                }
                dict set facts devices [lindex $words 1]
            }
            end {
                set ended 1
            }
            default {
                return -code error "unparsed line in the geometry report: $line"
            }
        }
    }
    if {!$ended} {
        return -code error "the geometry report is cut short (no end line)"
    }
    if {![dict exists $facts pitch]} {
        return -code error "the geometry report gives no pitch"
    }
    if {![dict exists $facts devices]} {
        return -code error "the geometry report gives no device count"
    }
    foreach layer {tap li met1} {
        if {![dict exists $facts ring $layer]} {
            return -code error "the geometry report says nothing of the ring on $layer"
        }
    }
    if {[dict get $facts ring_net] eq "" && [dict get $facts ring tap state] ne "missing"} {
        return -code error "the geometry report gives no net for the ring"
    }
    return $facts
}

# What a unit cell's D pin reaches: "dummy" for VSS, the cell's number for one D input, or an
# error that names the slot.
proc layout_check::traced {cell} {
    variable units
    set d [dict get $cell d]
    set where "the unit cell at slot [dict get $cell slot] (x [dict get $cell x] um)"
    switch -glob -- $d {
        VSS {return dummy}
        ! {return -code error "the D pin of $where lies on no metal and cannot be traced"}
        - {return -code error "the D pin of $where reaches no port of the block and cannot be traced"}
        *+* {return -code error "the D pin of $where reaches several ports: [string map {+ {, }} $d]"}
    }
    if {![regexp {^D(\d+)$} $d -> number] || $number < 1 || $number > $units} {
        return -code error "the D pin of $where reaches port $d, which is not a D input"
    }
    return [scan $number %d]
}

# Reads the column in slot order. Returns {rows failures positions}: a row for each slot, the
# failures, and each cell's place in pitches from the reference slot (empty unless all 15 cells
# and the reference were found once).
proc layout_check::column {facts} {
    variable units
    set failures {}
    set rows {}
    foreach entry [dict get $facts unplaced] {
        lappend failures [format "cannot place the %s cell %s at (%.3f, %.3f) um: it is %s" \
            [dict get $entry kind] [dict get $entry label] [dict get $entry x] [dict get $entry y] [dict get $entry why]]
    }

    set cells [lsort -integer -index 1 [dict get $facts cells]]
    if {![llength $cells]} {
        lappend failures "the column holds no cell"
        return [list {} $failures {}]
    }
    set slots [lmap cell $cells {dict get $cell slot}]
    set last [lindex $slots end]
    for {set slot 0} {$slot <= $last} {incr slot} {
        if {$slot ni $slots} {
            lappend failures "slot $slot of the column is empty"
        }
    }

    set found {}
    set references {}
    set dummies {}
    foreach cell $cells {
        set slot [dict get $cell slot]
        if {[dict get $cell kind] eq "reference"} {
            lappend references $slot
            lappend rows [list $slot [dict get $cell x] reference - - [dict get $cell label]]
            continue
        }
        if {[catch {traced $cell} what]} {
            lappend failures $what
            lappend rows [list $slot [dict get $cell x] ? [dict get $cell d] [dict get $cell vbn] [dict get $cell label]]
            continue
        }
        lappend rows [list $slot [dict get $cell x] $what [dict get $cell d] [dict get $cell vbn] [dict get $cell label]]
        if {$what eq "dummy"} {
            lappend dummies $slot
            if {[dict get $cell vbn] ne "VSS"} {
                lappend failures "the dummy at slot $slot has its VBN pin on [dict get $cell vbn], not VSS"
            }
        } else {
            dict lappend found $what $slot
        }
    }

    # a dummy at each end and none inside
    set first [lindex $slots 0]
    foreach {end slot} [list west $first east $last] {
        if {$slot ni $dummies} {
            set holder [lindex $rows [lsearch -index 0 $rows $slot] 2]
            lappend failures "no dummy at the $end end of the column (slot $slot holds [describe $holder])"
        }
    }
    foreach slot $dummies {
        if {$slot != $first && $slot != $last} {
            lappend failures "a dummy at slot $slot inside the column"
        }
    }

    # every cell once
    set whole 1
    for {set k 1} {$k <= $units} {incr k} {
        if {![dict exists $found $k]} {
            lappend failures "no unit cell is driven by D$k"
            set whole 0
        } elseif {[llength [dict get $found $k]] > 1} {
            lappend failures "D$k drives the unit cells at slots [join [dict get $found $k] { and }]"
            set whole 0
        }
    }
    if {[llength $references] != 1} {
        lappend failures "the column holds [llength $references] reference cells, not one"
        return [list $rows $failures {}]
    }
    set centre [lindex $references 0]

    # the reference between the even and the odd cells
    set west 0
    set east 0
    foreach row $rows {
        lassign $row slot - what
        if {[string is integer -strict $what]} {
            incr [expr {$slot < $centre ? "west" : "east"}]
        }
    }
    if {[lsort -integer [list $west $east]] ne [list [expr {$units / 2}] [expr {$units - $units / 2}]]} {
        lappend failures "the reference is not at the centre: $west unit cells west of it and $east east"
    }
    if {!$whole} {
        return [list $rows $failures {}]
    }

    # odd cells outwards on the side of cell 1, even cells on the other
    set positions {}
    dict for {k slots} $found {
        dict set positions $k [expr {[lindex $slots 0] - $centre}]
    }
    set sense [expr {[dict get $positions 1] > 0 ? 1 : -1}]
    set misplaced {}
    for {set k 1} {$k <= $units} {incr k} {
        set expected [expr {$k % 2 ? $sense * ($k + 1) / 2 : -$sense * $k / 2}]
        if {[dict get $positions $k] != $expected} {
            lappend misplaced "cell $k is at slot [expr {$centre + [dict get $positions $k]}] where the order puts it at slot [expr {$centre + $expected}]"
        }
    }
    if {[llength $misplaced]} {
        lappend failures "the cells are not in order about the reference: [join $misplaced {; }]"
    }
    list $rows $failures $positions
}

proc layout_check::describe {holder} {
    if {[string is integer -strict $holder]} {
        return "cell $holder"
    }
    if {$holder eq "?"} {
        return "a cell whose D pin cannot be traced"
    }
    return "the $holder"
}

# Endpoint INL that a linear gradient gives, to first order, in gradients per pitch: cell k at
# POSITIONS(k) pitches is on from code k on. Rows {code error}, codes 0 ... 15.
proc layout_check::gradient {positions} {
    variable units
    for {set k 1} {$k <= $units} {incr k} {
        if {![dict exists $positions $k] || ![string is double -strict [dict get $positions $k]]} {
            return -code error "no position for cell $k"
        }
    }
    set total 0.0
    for {set k 1} {$k <= $units} {incr k} {
        set total [expr {$total + [dict get $positions $k]}]
    }
    set rows [list {0 0.0}]
    set sum 0.0
    for {set code 1} {$code <= $units} {incr code} {
        set sum [expr {$sum + [dict get $positions $code]}]
        lappend rows [list $code [expr {$sum - $code * $total / $units}]]
    }
    return $rows
}

# the row of largest magnitude, the first code on a tie
proc layout_check::worst {rows} {
    if {![llength $rows]} {
        return -code error "no rows to pick the worst from"
    }
    set best [lindex $rows 0]
    foreach row [lrange $rows 1 end] {
        if {abs([lindex $row 1]) > abs([lindex $best 1]) + 1e-9} {
            set best $row
        }
    }
    return $best
}

# cell k at k pitches from the reference, which ends the column
proc layout_check::index_order {} {
    variable units
    set positions {}
    for {set k 1} {$k <= $units} {incr k} {
        dict set positions $k $k
    }
    return $positions
}

# Failures of the ring: open on a layer, not tied to VSS, or with device shapes outside it.
proc layout_check::ring {facts} {
    set failures {}
    foreach layer {tap li met1} {
        set entry [dict get $facts ring $layer]
        switch -- [dict get $entry state] {
            missing {
                if {$layer eq "tap"} {
                    lappend failures "there is no guard ring: the layout has no p+ tap"
                }
            }
            open {
                foreach gap [dict get $entry gaps] {
                    lassign $gap side x1 y1 x2 y2
                    lappend failures [format "the guard ring is open on %s on its %s side, from (%s, %s) to (%s, %s) um" \
                        [expr {$layer eq "tap" ? "p+ tap" : $layer}] $side $x1 $y1 $x2 $y2]
                }
            }
        }
    }
    switch -- [dict get $facts ring_net] {
        "" - VSS {}
        ! {lappend failures "the guard ring has no met1 on it, so it is not tied to VSS"}
        - {lappend failures "the guard ring reaches no port, so it is not tied to VSS"}
        default {lappend failures "the guard ring is tied to [dict get $facts ring_net], not VSS"}
    }
    set outside [dict get $facts outside]
    if {[llength $outside]} {
        set boxes [lmap box [lrange $outside 0 4] {format "(%s, %s) to (%s, %s)" {*}$box}]
        lappend failures "[llength $outside] device shapes lie outside the guard ring: [join $boxes {, }][expr {[llength $outside] > 5 ? ", ..." : ""}]"
    }
    return $failures
}

proc layout_check::ring_text {facts} {
    set parts {}
    foreach layer {tap li met1} {
        lappend parts "[expr {$layer eq "tap" ? "p+ tap" : $layer}] [dict get $facts ring $layer state]"
    }
    set net [dict get $facts ring_net]
    set tied [expr {$net eq "VSS" ? "tied to VSS" : "not tied to VSS"}]
    set outside [llength [dict get $facts outside]]
    format "guard ring: %s; %s; %d device shapes, %s" [join $parts {, }] $tied [dict get $facts devices] \
        [expr {$outside ? "$outside of them outside the ring" : "all inside it"}]
}

# D1 ... D15 against VBN (the IREF net of the top cell) in an extracted netlist, in fF
proc layout_check::coupling {file} {
    variable units
    set netlist [extracted::read $file]
    set lines {}
    for {set k 1} {$k <= $units} {incr k} {
        dict set lines D$k [expr {[extracted::coupling $netlist [list D$k] IREF] * 1e15}]
    }
    return $lines
}

# The D lines share VBN's coupling budget with the other stepping nets, so they alone must stay
# under it.
proc layout_check::coupling_report {lines budget} {
    set total 0.0
    dict for {name value} $lines {
        set total [expr {$total + $value}]
    }
    lassign [lsort -real -decreasing -stride 2 -index 1 $lines] name largest
    set text [format "D1 ... D15 to VBN, extracted: %.3f fF in all, the largest %.3f fF on %s; budget of the stepping nets %s fF" \
        $total $largest $name $budget]
    set failures {}
    if {$total >= $budget} {
        lappend failures [format "the D lines couple %.3f fF into VBN, not under the %s fF budget" $total $budget]
    }
    list $text $failures
}

# the whole check on GDS: {text failures}
proc layout_check::check {gds options} {
    set facts [geometry $gds $options]
    lassign [column $facts] rows failures positions
    set lines {}
    lappend lines "column of [file tail $gds], west to east, pitch [dict get $facts pitch] um"
    lappend lines [format "%5s %10s  %-10s %-8s %-8s %s" slot "x (um)" cell "D pin" "VBN pin" instance]
    foreach row $rows {
        lassign $row slot x what d vbn label
        lappend lines [format "%5d %10.3f  %-10s %-8s %-8s %s" $slot $x $what $d $vbn $label]
    }
    lappend lines [ring_text $facts]
    lappend failures {*}[ring $facts]

    if {[llength $positions]} {
        set found [gradient $positions]
        set index [gradient [index_order]]
        lappend lines "gradient error at each code (endpoint INL, gradients per pitch; input k high from code k on)"
        lappend lines [format "%5s %12s %12s" code "this order" "index order"]
        foreach row $found other $index {
            lappend lines [format "%5d %12.3f %12.3f" [lindex $row 0] [lindex $row 1] [lindex $other 1]]
        }
        lassign [worst $found] code value
        lassign [worst $index] index_code index_value
        lappend lines [format "worst: %.2f at code %d in this order, %.2f at code %d in index order" \
            [expr {abs($value)}] $code [expr {abs($index_value)}] $index_code]
    } else {
        lappend lines "gradient error: not computed, the column does not hold cells 1 ... 15 and the reference once each"
    }
    list [join $lines \n] $failures
}
