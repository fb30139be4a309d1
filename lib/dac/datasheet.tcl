# Datasheet of the DAC from a sign-off run and the sizing record

package require csv
package require json

source [file join [file dirname [file normalize [info script]]] .. spice.tcl]
source [file join [file dirname [file normalize [info script]]] .. record.tcl]
source [file join [file dirname [file normalize [info script]]] linearity.tcl]

namespace eval datasheet {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable header {Row Limit Worst Unit Where Least Greatest Status}

    # port table of the block: name, direction, domain, function
    variable ports {
        {D1 ... D15} in {1.8 V CMOS} {thermometer code, input k high steers cell k to OUTP}
        OUTP out {3.3 V} {differential current output, sinks the cells that are high}
        OUTN out {3.3 V} {differential current output, sinks the cells that are low}
        IREF in {3.3 V} {reference current of one unit, sunk by the block}
        AVDD supply {3.3 V} {bias generator}
        VDDL supply {1.8 V} {input buffers ahead of the drivers}
        VSS ground {} {the only ground and the substrate tie}
    }

    # the record's per-corner figures in the two sizing tables: key, heading
    variable source_figures {
        gm_id {gm/I (1/V)} sigma_pct {sigma(I)/I predicted (%)} mc_sigma_pct {sigma(I)/I, 100 draws (%)}
        vds {VDS (V)} vdsat {VDSAT (V)} ratio {unit / IREF}
    }
    variable bias_figures {
        vbn {VBN (V)} vcasc {VCASC (V)} vdrv {VDRV (V)} i_mirror_ua {mirror (uA)}
        i_vcasc_ua {VCASC branch (uA)} i_vgate_ua {follower gate (uA)} i_follower_ua {follower (uA)}
    }
}

proc datasheet::read_text {path what} {
    if {[catch {open $path r} channel]} {
        return -code error "$what $path cannot be read"
    }
    set text [read $channel]
    close $channel
    return $text
}

# The cells of a markdown table row, with \| kept as a bar inside a cell.
proc datasheet::cells {line} {
    set line [string trim $line]
    if {![string match |*| $line]} {
        return -code error "not a table row"
    }
    set cells [split [string map {\\| \x01} [string range $line 1 end-1]] |]
    lmap cell $cells {string trim [string map {\x01 |} $cell]}
}

# spec/table.md as a list of row dicts with the header's keys
proc datasheet::table {path} {
    variable header
    set lines [lsearch -all -inline -not -regexp [split [read_text $path "sign-off table"] \n] {^\s*$}]
    if {[llength $lines] < 3} {
        return -code error "sign-off table $path holds no rows"
    }
    if {[catch {cells [lindex $lines 0]} heading] || $heading ne $header} {
        return -code error "sign-off table $path: the heading is not '$header'"
    }
    set rows {}
    set number 2
    foreach line [lrange $lines 2 end] {
        incr number
        if {[catch {cells $line} cells] || [llength $cells] != [llength $header]} {
            return -code error "sign-off table $path, line $number: cannot read '$line'"
        }
        set row {}
        foreach key $header cell $cells {
            dict set row $key $cell
        }
        lappend rows $row
    }
    return $rows
}

# spec/values.csv as a list of {row where value unit}
proc datasheet::values {path} {
    set lines [split [string trimright [read_text $path "sign-off values"] \n] \n]
    if {[csv::split [lindex $lines 0]] ne {row where value unit netlist}} {
        return -code error "sign-off values $path: the heading is not 'row,where,value,unit,netlist'"
    }
    set result {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [csv::split $line]
        if {[llength $fields] != 5 || ![string is double -strict [lindex $fields 2]]} {
            return -code error "sign-off values $path, line $number: cannot read '$line'"
        }
        lappend result [lrange $fields 0 3]
    }
    return $result
}

# signoff/pending as a list of {key reason}; a row without a reason fails
proc datasheet::pending {path} {
    set result {}
    foreach line [split [read_text $path "pending list"] \n] {
        if {[regexp {^\s*(#|$)} $line]} {
            continue
        }
        if {![regexp {^(\S+)\s+(\S.*)$} $line -> key reason]} {
            return -code error "pending list $path: row '[string trim $line]' has no reason"
        }
        lappend result [list $key [string trim $reason]]
    }
    return $result
}

# The rows of the limits file joined to their line of the sign-off table, which names a row by
# its about text or, without one, by its name. A row missing from the table, or a table line
# that names no row, fails.
proc datasheet::rows {limits table} {
    set rows {}
    set used {}
    foreach spec [spice::tables $limits spec] {
        set name [dict get $spec name]
        set title [expr {[dict exists $spec about] ? [dict get $spec about] : $name}]
        set index [lsearch -exact [lmap line $table {dict get $line Row}] $title]
        if {$index < 0} {
            return -code error "the sign-off table has no line for row $name"
        }
        lappend used $index
        set row [lindex $table $index]
        dict set row name $name
        dict set row stretch [expr {[dict exists $spec stretch] && [dict get $spec stretch]}]
        lappend rows $row
    }
    for {set index 0} {$index < [llength $table]} {incr index} {
        if {$index ni $used} {
            return -code error "the sign-off table's line '[dict get [lindex $table $index] Row]' is no row of $limits"
        }
    }
    return $rows
}

# The static bench's DNL and INL at each corner, from spec/static/CORNER/run.log
proc datasheet::linearity {specdir corners} {
    set result {}
    foreach corner $corners {
        set log [file join $specdir static $corner run.log]
        dict set result $corner [linearity::of [dict get [linearity::bench_log $log] levels]]
    }
    return $result
}

# DNL and INL against code, one line per corner, in LSB
proc datasheet::plot_linearity {linearity file title} {
    if {[auto_execok gnuplot] eq ""} {
        return -code error "gnuplot is not on PATH, so no picture can be drawn"
    }
    set data $file.data.partial
    set channel [open $data w]
    set blocks {}
    dict for {corner result} $linearity {
        set inl [dict get $result inl]
        set dnl [list {} {*}[dict get $result dnl]]
        for {set code 0} {$code < [llength $inl]} {incr code} {
            set step [lindex $dnl $code]
            puts $channel [format "%d %.6g %s" $code [lindex $inl $code] [expr {$step eq "" ? "?" : [format %.6g $step]}]]
        }
        puts $channel "\n"
        lappend blocks $corner
    }
    close $channel
    set inl_plots {}
    set dnl_plots {}
    for {set index 0} {$index < [llength $blocks]} {incr index} {
        set corner [lindex $blocks $index]
        lappend inl_plots "'$data' index $index using 1:2 with linespoints title '$corner'"
        lappend dnl_plots "'$data' index $index using 1:3 with linespoints title '$corner'"
    }
    set script [join [list \
        "set terminal pngcairo size 900,700 font ',10' noenhanced" \
        "set output '$file.partial'" \
        "set datafile missing '?'" \
        "set multiplot layout 2,1 title \"[string map {\" '} $title]\"" \
        "set grid" \
        "set key outside right" \
        "set xrange \[-0.5:15.5\]" \
        "set xlabel 'code'" \
        "set ylabel 'DNL (LSB)'" \
        "plot [join $dnl_plots {, }]" \
        "set ylabel 'INL (LSB)'" \
        "plot [join $inl_plots {, }]" \
        "unset multiplot"] \n]
    set code [catch {exec gnuplot << $script 2>@1} message]
    file delete $data
    if {$code || ![file exists $file.partial]} {
        file delete $file.partial
        return -code error "gnuplot failed: $message"
    }
    file rename -force $file.partial $file
    return $file
}

# an RST list-table
proc datasheet::list_table {title widths heading rows} {
    set text ".. list-table::[expr {$title eq "" ? "" : " $title"}]\n   :header-rows: 1\n"
    if {$widths ne ""} {
        append text "   :widths: $widths\n"
    }
    append text \n
    foreach row [list $heading {*}$rows] {
        set first 1
        foreach cell $row {
            if {$cell eq ""} {
                set cell "\\ "
            } else {
                set cell [string map {* \\* | \\| ` \\`} $cell]
            }
            append text [expr {$first ? "   * - " : "     - "}] $cell \n
            set first 0
        }
    }
    return "$text\n"
}

proc datasheet::section {title} {
    return "$title\n[string repeat - [string length $title]]\n\n"
}

# the spec rows' values at each plain corner, for the rows measured at corners
proc datasheet::by_corner {rows values corners} {
    set table {}
    foreach row $rows {
        set name [dict get $row name]
        set cells {}
        foreach corner $corners {
            set found [lsearch -inline -index 1 -exact [lsearch -all -inline -index 0 -exact $values $name] $corner]
            lappend cells [expr {$found eq "" ? "" : [format %.5g [lindex $found 2]]}]
        }
        if {[llength [lsearch -all -not -exact $cells ""]]} {
            lappend table [list $name [dict get $row Unit] {*}$cells]
        }
    }
    return $table
}

# The datasheet's text. OPTIONS: limits, specdir, report, pending, record, spice, run (the commit
# and command that made the sign-off figures), figures (the folder of the pictures, as the
# document names it) and the three pictures spectrum, linearity and column.
proc datasheet::text {options} {
    variable ports
    variable source_figures
    variable bias_figures
    set limits [dict get $options limits]
    set specdir [dict get $options specdir]
    set run [dict get $options run]

    # inputs
    set corners [lmap corner [spice::corners $limits] {dict get $corner name}]
    set rows [rows $limits [table [file join $specdir table.md]]]
    set values [values [file join $specdir values.csv]]
    set pending [pending [dict get $options pending]]
    set sizing [record::read [dict get $options record]]
    set report [read_text [dict get $options report] "sign-off report"]
    if {[catch {json::json2dict $report} report] || ![dict exists $report verdict]} {
        return -code error "sign-off report [dict get $options report] holds no verdict"
    }
    set subckt [read_text [dict get $options spice] "schematic"]
    if {![regexp -line {^\.subckt dac ((?:\S+ ?)+)$} $subckt -> names]} {
        return -code error "schematic [dict get $options spice] has no .subckt dac line"
    }
    set expected [list {*}[lmap k {1 2 3 4 5 6 7 8 9 10 11 12 13 14 15} {set k D$k}] OUTP OUTN IREF AVDD VDDL VSS]
    if {[string trim $names] ne $expected} {
        return -code error "the schematic's ports ([string trim $names]) are not the datasheet's ($expected)"
    }
    foreach picture {spectrum linearity column} {
        if {![file exists [dict get $options $picture]]} {
            return -code error "picture [dict get $options $picture] is missing"
        }
    }

    set text ".. Generated by nascent-sizer datasheet from the sign-off run of $run\n"
    append text "   and the sizing record [spice::relative [dict get $options record]]; do not edit.\n\n"
    append text "DAC output stage datasheet\n==========================\n\n"
    set conditions [dict get $sizing conditions]
    append text "The block is a 15-cell current-steering thermometer DAC in SKY130 with its own bias.\n"
    append text "A reference current of [dict get $conditions unit_current_ua] uA into IREF sets the unit current of every cell, and input k\n"
    append text "high steers cell k to OUTP. The outputs are meant for [dict get $conditions load_ohm] ohm and\n"
    append text "[dict get $conditions load_ff] fF per side to AVDD, at [dict get $conditions sample_rate_mhz] MS/s.\n"
    append text "Every figure below comes from the sign-off run of $run\n"
    append text "on the extracted layout, except the sizing tables, which are the sizer's figures on the\n"
    append text "schematic, and the three mismatch figures at ff_cold under Specification, which name their\n"
    append text "own run. The sign-off run's verdict was SIGNOFF [dict get $report verdict], so the block is\n"
    append text [expr {[dict get $report verdict] eq "PASS" ? "signed off.\n\n" : "not signed off.\n\n"}]

    # ports
    append text [section Ports]
    append text [list_table "" "12 10 12 66" {Port Direction Domain Function} \
        [lmap {name direction domain function} $ports {list $name $direction $domain $function}]]

    # corners
    append text [section Corners]
    set corner_rows {}
    foreach corner [spice::corners $limits] {
        set vddl [expr {[dict exists $corner params vddl] ? [dict get $corner params vddl] : ""}]
        lappend corner_rows [list [dict get $corner name] [dict get $corner process] [dict get $corner vdd] $vddl [dict get $corner temp]]
    }
    append text [list_table "" "20 20 20 20 20" {Corner Process {AVDD (V)} {VDDL (V)} {Temperature (C)}} $corner_rows]

    # specification
    set pending_keys [lmap entry $pending {lindex $entry 0}]
    foreach {title stretch} {Specification 0 {Stretch rows} 1} {
        append text [section $title]
        if {!$stretch} {
            append text "The worst figure of every row over the corners, with the corner or sample where it lies.\n"
            append text "The four mismatch rows (unit_mismatch, dnl_mismatch, inl_mismatch and sndr_mismatch)\n"
            append text "draw their 40 fixed-seed samples at tt only, so they are not figures over the corners,\n"
            append text "and for three of them tt is not the worst. At ff_cold, the sizer's binding corner for\n"
            append text "sigma(I)/I, the same 40 samples on the extracted array read a unit mismatch sigma of 0.648%, a\n"
            append text "worst DNL of 0.0269 LSB and a worst INL of 0.0418 LSB (``signoff sim`` on the tree of\n"
            append text "commit cad047f; sizing notes, Static linearity). The project holds no figure of\n"
            append text "sndr_mismatch at another corner.\n\n"
        }
        set table {}
        foreach row $rows {
            if {[dict get $row stretch] != $stretch} {
                continue
            }
            set status [dict get $row Status]
            if {[lsearch -glob $pending_keys "dac:spec:[dict get $row name]"] >= 0 || [string match "not *" $status]} {
                set status "unmet ($status, see Open items)"
            }
            lappend table [list [dict get $row name] [dict get $row Row] [dict get $row Limit] \
                [dict get $row Worst] [dict get $row Unit] [dict get $row Where] $status]
        }
        append text [list_table "" "12 34 12 10 6 14 12" {Row Condition Limit Worst Unit Where Status} $table]
    }

    append text [section "Figures at every corner"]
    append text [list_table "" "16 6 [string trim [string repeat {11 } [llength $corners]]]" \
        [list Row Unit {*}$corners] [by_corner $rows $values $corners]]

    # open items
    append text [section "Open items"]
    append text "Every row of the project's pending list is unmet or not built, with its reason.\n\n"
    append text [list_table "" "25 75" {Item Reason} [lmap entry $pending {list [lindex $entry 0] "unmet: [lindex $entry 1]"}]]

    # sizing
    append text [section Sizing]
    append text "The devices as the sizing record gives them. Every unit cell holds M1, two switches,\n"
    append text "two cascodes, the keep-alive devices and the driver. The other devices make the bias.\n\n"
    set device_rows {}
    dict for {name fields} [dict get $sizing devices] {
        lappend device_rows [list $name [dict get $fields kind] [dict get $fields w] [dict get $fields l] [dict get $fields nf]]
    }
    append text [list_table "" "20 30 16 16 18" {Device Kind {W (um)} {L (um)} Fingers} $device_rows]
    foreach unit [record::own_units $sizing] {
        dict for {role fields} [dict get $sizing instances $unit] {
            append text "Unit $unit has its own $role, W [dict get $fields w] um, L [dict get $fields l] um, [dict get $fields nf] fingers.\n\n"
        }
    }
    foreach {title figures} [list "Current source M1 at every corner, predicted by the sizer" $source_figures \
            "Bias at every corner, predicted by the sizer" $bias_figures] {
        set table {}
        foreach corner $corners {
            if {![dict exists $sizing predicted $corner]} {
                return -code error "the sizing record has no predicted figures at $corner"
            }
            set line [list $corner]
            foreach {key -} $figures {
                if {![dict exists $sizing predicted $corner $key]} {
                    return -code error "the sizing record has no predicted $key at $corner"
                }
                lappend line [dict get $sizing predicted $corner $key]
            }
            lappend table $line
        }
        append text "$title.\n\n"
        append text [list_table "" "" [list Corner {*}[dict values $figures]] $table]
    }

    # pictures
    append text [section Pictures]
    set figures [dict get $options figures]
    foreach {picture caption} [list \
            spectrum "Output spectrum at tt from the behavioural loop on the levels that the sndr bench measured on the extracted DAC in the sign-off run of $run. The system bench, a transient of the modulator RTL driving the extracted DAC, is not built yet, so its spectrum is not shown." \
            linearity "DNL and INL against code at every corner, endpoint LSB, from the static bench on the extracted DAC in the sign-off run of $run." \
            column "The drawn column, from the GDS of the same commit."] {
        append text ".. figure:: $figures/[file tail [dict get $options $picture]]\n   :width: 100%\n\n"
        append text "   $caption\n\n"
    }
    return $text
}

# writes the datasheet to FILE through a temporary file, so a failed run leaves the last one
proc datasheet::write {options file} {
    set text [text $options]
    set partial $file.partial
    set channel [open $partial w]
    puts -nonewline $channel $text
    close $channel
    file rename -force $partial $file
    return $file
}
