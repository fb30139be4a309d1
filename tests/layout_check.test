# Layout check of the DAC column: order, dummies, guard ring and the gradient error
# needs: extracted

source [file join $::root lib dac layout_check.tcl]
source [file join $::root tests extracted.tcl]

source [file join $::root tests command.tcl]
source [file join $::root tests records.tcl]
set work [makeDirectory layout_check_work]
set python [layout_check::python]

# the cases, written by their generator into this file's folder
exec $python [file join $::root tests cases layout_check generate.py] $work

proc case {name} {
    file join $::work $name.gds
}

proc check_case {name} {
    run_command layout-check --gds [case $name]
}

# the gradient column of the printed table: {code this index} rows
proc printed_gradient {output} {
    set rows {}
    set inside 0
    foreach line [split $output \n] {
        if {[string match " code*this order*" $line]} {
            set inside 1
            continue
        }
        if {$inside && [regexp {^\s*(\d+)\s+(\S+)\s+(\S+)$} $line -> code this index]} {
            lappend rows [list $code $this $index]
        } elseif {$inside} {
            break
        }
    }
    return $rows
}

# the report's text with one line changed, added or dropped
proc report_lines {args} {
    set lines {
        "pitch 5.000"
        "cell 0 2.000 unit VSS VSS XDUMMYA"
        "cell 1 7.000 unit D2 IREF XU2"
        "cell 2 12.000 reference - - XREF"
        "cell 3 17.000 unit D1 IREF XU1"
        "cell 4 22.000 unit VSS VSS XDUMMYB"
        "ring tap closed"
        "ring li closed"
        "ring met1 closed"
        "devices 12"
        "ring net VSS"
        "end"
    }
    foreach {action index line} $args {
        switch -- $action {
            set {lset lines $index $line}
            drop {set lines [lreplace $lines $index $index]}
            add {set lines [linsert $lines $index $line]}
        }
    }
    join $lines \n
}

# the correct column and its mirror pass, and so do a column whose instance names are in index
# order but whose D lines are wired in the right order, and one whose cell 7 is a cell of its own

foreach name {correct mirrored names_scrambled own_unit} {
    test layout-check-case-$name "the $name case passes" -body {
        lassign [check_case $name] code output
        list $code [lindex [split $output \n] end]
    } -result {0 {layout-check: passed}}
}

test layout-check-number-from-d "the cell's number comes from its D line and not from its instance name" -body {
    lassign [check_case names_scrambled] code output
    regexp -line {^\s+1\s+\S+\s+(\S+)\s+(\S+)\s+\S+\s+(\S+)$} $output -> number d instance
    list $number $d $instance
} -result {14 D14 XU1}

# every case that must fail, with the message it fails with
foreach {name message} {
    index_order {layout-check: the reference is not at the centre: 0 unit cells west of it and 15 east}
    swapped {layout-check: the cells are not in order about the reference: cell 3 is at slot 11 where the order puts it at slot 10; cell 5 is at slot 10 where the order puts it at slot 11}
    reference_off_centre {layout-check: the reference is not at the centre: 6 unit cells west of it and 9 east}
    dummy_missing {layout-check: no dummy at the east end of the column (slot 16 holds cell 15)}
    ring_segment_missing {layout-check: the guard ring is open on p+ tap on its east side, from (91.402, -2.400) to (92.000, 7.400) um}
    li_open {layout-check: the guard ring is open on li on its north side, from (30.000, 7.400) to (32.000, 8.000) um}
    device_outside {layout-check: 1 device shapes lie outside the guard ring: (95.000, 1.000) to (97.000, 3.000)}
    ring_untied {layout-check: the guard ring reaches no port, so it is not tied to VSS}
    d_untraced {layout-check: the D pin of the unit cell at slot 13 (x 67.000 um) reaches no port of the block and cannot be traced}
    unplaced {layout-check: cannot place the unit cell XU6 at (27.000, 21.500) um: it is off the row at y 1.500}
    off_pitch {layout-check: cannot place the unit cell XU1 at (47.500, 1.500) um: it is off the pitch of 5.000}
} {
    test layout-check-case-$name "the $name case fails with its message" -body {
        lassign [check_case $name] code output
        set lines [split $output \n]
        list $code [expr {[lsearch -exact $lines $message] >= 0}] [lindex $lines end]
    } -result {1 1 {layout-check FAILED}}
}

test layout-check-ring-segment-all-layers "a ring side left out is open on tap, li and met1" -body {
    lassign [check_case ring_segment_missing] code output
    llength [regexp -all -inline -line {^layout-check: the guard ring is open on (?:p\+ tap|li|met1) on its east side} $output]
} -result 3

# The hand calculation. Cell k is at x(k) pitches and on from code k on; to first order the endpoint
# INL at code c is sum(x(k), k <= c) - c / 15 * sum(x(k), k <= 15). In our order x = (k + 1) / 2 for
# odd k and -k / 2 for even k, so the partial sum is j at odd c = 2j - 1 and 0 at even c, with a
# total of 8: -14 * 8 / 15 = -7.47 at code 14. In index order x = k, which gives c (c - 15) / 2,
# -28 at codes 7 and 8.
proc hand_ours {code} {
    set partial [expr {$code % 2 ? ($code + 1) / 2 : 0}]
    expr {$partial - $code * 8.0 / 15}
}

proc hand_index {code} {
    expr {$code * ($code - 15) / 2.0}
}

test layout-check-gradient-hand "the printed gradient error of both orders agrees with the hand calculation at every code" -body {
    lassign [check_case correct] code output
    set off {}
    set rows [printed_gradient $output]
    foreach row $rows {
        lassign $row code this index
        if {abs($this - [hand_ours $code]) > 0.001 || abs($index - [hand_index $code]) > 0.001} {
            lappend off $row
        }
    }
    list [llength $rows] $off
} -result {16 {}}

test layout-check-gradient-worst "the worst of each order: 7.47 at code 14 and 28.00 at code 7" -body {
    lassign [check_case correct] code output
    regexp -line -inline {^worst: .*$} $output
} -result {{worst: 7.47 at code 14 in this order, 28.00 at code 7 in index order}}

test layout-check-gradient-index-found "a column in index order prints 28.00 at code 7 as its own order's figure" -body {
    lassign [check_case index_order] code output
    set rows [printed_gradient $output]
    set off [lmap row $rows {
        expr {abs([lindex $row 1] - [hand_index [lindex $row 0]]) > 0.001 ? $row : [continue]}
    }]
    list [regexp -line -inline {^worst: .*$} $output] $off
} -result {{{worst: 28.00 at code 7 in this order, 28.00 at code 7 in index order}} {}}

test layout-check-gradient-mirror "the mirrored column gives the same errors with the sign turned" -body {
    lassign [check_case mirrored] code output
    lmap row [printed_gradient $output] {
        expr {abs([lindex $row 1] + [hand_ours [lindex $row 0]]) > 0.001 ? $row : [continue]}
    }
} -result {}

# the worst pick, with the larger value first and last, and a tie
test layout-check-worst-first "the larger magnitude first is picked" -body {
    layout_check::worst {{0 0.0} {1 -3.0} {2 2.0}}
} -result {1 -3.0}

test layout-check-worst-last "the larger magnitude last is picked" -body {
    layout_check::worst {{0 0.0} {1 2.0} {2 -3.0}}
} -result {2 -3.0}

test layout-check-worst-tie "a tie gives the first code" -body {
    layout_check::worst {{7 -28.0} {8 -28.0}}
} -result {7 -28.0}

test layout-check-worst-empty "no rows is an error" -body {
    layout_check::worst {}
} -returnCodes error -result {no rows to pick the worst from}

test layout-check-gradient-missing "a cell without a position is an error" -body {
    set positions [layout_check::index_order]
    dict unset positions 9
    layout_check::gradient $positions
} -returnCodes error -result {no position for cell 9}

test layout-check-gradient-garbled "a position that is not a number is an error" -body {
    set positions [layout_check::index_order]
    dict set positions 4 four
    layout_check::gradient $positions
} -returnCodes error -result {no position for cell 4}

# missing, garbled and foreign layouts

test layout-check-missing "a missing layout fails" -body {
    run_command layout-check --gds [file join $work none.gds]
} -match glob -result {1 {nascent-sizer: no layout at */none.gds}}

test layout-check-garbled "a file that is not a layout fails" -body {
    set file [file join $work garbled.gds]
    set channel [open $file w]
    puts $channel "* not a layout"
    close $channel
    lassign [run_command layout-check --gds $file] code output
    list $code [string match "nascent-sizer: *garbled.gds is not a readable layout*" $output] [string match *Traceback* $output]
} -result {1 1 0}

test layout-check-no-unit "a layout without a unit cell fails" -body {
    set file [file join $work box.gds]
    exec $python -c {
import sys
import klayout.db as db
layout = db.Layout()
top = layout.create_cell("dac")
top.shapes(layout.layer(68, 20)).insert(db.Box(0, 0, 10000, 4000))
layout.write(sys.argv[1])
} $file
    run_command layout-check --gds $file
} -result {1 {nascent-sizer: dac holds no unit cell (dac_unit*)}}

test layout-check-no-top "a top cell the layout lacks fails" -body {
    run_command layout-check --gds [case correct] --top nokit
} -match glob -result {1 {nascent-sizer: *correct.gds has no cell nokit}}

test layout-check-help "--help prints the usage" -body {
    lassign [run_command layout-check --help] code output
    list $code [lindex [split $output \n] 0]
} -result {0 {usage: nascent-sizer layout-check [--gds FILE] [--top CELL] [--extracted FILE] [--margins FILE]}}

test layout-check-unknown-option "an unknown option fails" -body {
    run_command layout-check --order index
} -result {1 {nascent-sizer: unknown option '--order'}}

# the geometry report's reader

test layout-check-parse "a whole report is read" -body {
    set facts [layout_check::parse [report_lines]]
    list [dict get $facts pitch] [llength [dict get $facts cells]] [dict get $facts ring met1 state] [dict get $facts ring_net]
} -result {5.000 5 closed VSS}

foreach {name edit message} {
    cut {drop 11} {the geometry report is cut short (no end line)}
    after-end {add 12 {pitch 5.000}} {unparsed line in the geometry report after its end: pitch 5.000}
    unknown {add 3 {slot 9 4.0}} {unparsed line in the geometry report: slot 9 4.0}
    cell-short {set 1 {cell 0 2.000 unit VSS VSS}} {unparsed line in the geometry report: cell 0 2.000 unit VSS VSS}
    cell-kind {set 1 {cell 0 2.000 bias VSS VSS X}} {unparsed line in the geometry report: cell 0 2.000 bias VSS VSS X}
    cell-nan {set 1 {cell 0 nan unit VSS VSS X}} {unparsed line in the geometry report: cell 0 nan unit VSS VSS X}
    pitch-garbled {set 0 {pitch five}} {unparsed line in the geometry report: pitch five}
    no-pitch {drop 0} {the geometry report gives no pitch}
    no-ring {drop 7} {the geometry report says nothing of the ring on li}
    ring-side {set 8 {ring met1 open up 1 2 3 4}} {unparsed line in the geometry report: ring met1 open up 1 2 3 4}
    no-devices {drop 9} {the geometry report gives no device count}
    no-net {drop 10} {the geometry report gives no net for the ring}
} {
    test layout-check-parse-$name "a report with $name fails" -body {
        layout_check::parse [report_lines {*}$edit]
    } -returnCodes error -result $message
}

test layout-check-parse-nothing "an empty report fails" -body {
    layout_check::parse ""
} -returnCodes error -result {the geometry report is cut short (no end line)}

# the column's judgement on reports that the cases do not draw

proc judged {args} {
    lindex [layout_check::column [layout_check::parse [report_lines {*}$args]]] 1
}

foreach {name edit message} {
    two-ports {set 4 {cell 3 17.000 unit D1+D3 IREF XU1}} {the D pin of the unit cell at slot 3 (x 17.000 um) reaches several ports: D1, D3}
    not-d {set 4 {cell 3 17.000 unit OUTP IREF XU1}} {the D pin of the unit cell at slot 3 (x 17.000 um) reaches port OUTP, which is not a D input}
    d-out-of-range {set 4 {cell 3 17.000 unit D16 IREF XU1}} {the D pin of the unit cell at slot 3 (x 17.000 um) reaches port D16, which is not a D input}
    no-metal {set 4 {cell 3 17.000 unit ! IREF XU1}} {the D pin of the unit cell at slot 3 (x 17.000 um) lies on no metal and cannot be traced}
    dummy-vbn {set 5 {cell 4 22.000 unit VSS IREF XDUMMYB}} {the dummy at slot 4 has its VBN pin on IREF, not VSS}
    dummy-inside {set 3 {cell 2 12.000 unit VSS VSS XREF}} {a dummy at slot 2 inside the column}
    two-references {set 5 {cell 4 22.000 reference - - X}} {the column holds 2 reference cells, not one}
    same-d {set 4 {cell 3 17.000 unit D2 IREF XU1}} {D2 drives the unit cells at slots 1 and 3}
    empty-slot {drop 2} {slot 1 of the column is empty}
} {
    test layout-check-column-$name "a column with $name fails" -body {
        expr {$message in [judged {*}$edit]}
    } -result 1
}

# the D lines against VBN in an extracted netlist, just inside and just past the budget, and the
# largest line named whichever comes first
test layout-check-coupling-inside "D lines just under the budget pass" -body {
    lassign [layout_check::coupling_report {D1 2.0 D2 2.999} 5] text failures
    list $text $failures
} -result {{D1 ... D15 to VBN, extracted: 4.999 fF in all, the largest 2.999 fF on D2; budget of the stepping nets 5 fF} {}}

test layout-check-coupling-past "D lines just past the budget fail" -body {
    lindex [layout_check::coupling_report {D1 3.001 D2 2.0} 5] 1
} -result {{the D lines couple 5.001 fF into VBN, not under the 5 fF budget}}

test layout-check-coupling-largest-first "the largest line is named when it comes first" -body {
    lindex [layout_check::coupling_report {D1 0.5 D2 0.2} 5] 0
} -result {D1 ... D15 to VBN, extracted: 0.700 fF in all, the largest 0.500 fF on D1; budget of the stepping nets 5 fF}

test layout-check-coupling-garbled "a garbled extracted netlist fails the command" -body {
    lassign [run_command layout-check --gds [case correct] --extracted [file join $::root tests cases extracted_garbled.spice]] code output
    list $code [string match "nascent-sizer: *" [lindex [split $output \n] end]]
} -result {1 1}

test layout-check-coupling-missing "a missing extracted netlist fails the command" -body {
    lassign [run_command layout-check --gds [case correct] --extracted [file join $work none.spice]] code output
    list $code [string match "nascent-sizer: *none.spice*" [lindex [split $output \n] end]]
} -result {1 1}

# the DAC drawn from the committed record, as the suite's extracted views hold it

test layout-check-built "the drawn DAC passes, and its D lines stay under VBN's budget on the extracted array" -body {
    set views [suite_views c]
    set gds [file join [file dirname [dict get $views drawn]] dac.gds]
    lassign [run_command layout-check --gds $gds --extracted [dict get $views c]] code output
    puts $output
    list $code [regexp -line -inline {^worst: .*$} $output] [lindex [split $output \n] end]
} -result {0 {{worst: 7.47 at code 14 in this order, 28.00 at code 7 in index order}} {layout-check: passed}}

# Review case R8: a unit that the record sizes apart is drawn as a cell of its own in its slot, and
# the check still finds the column in order. Its M1 is half as wide, so the device is shorter.
proc own_unit_gds {} {
    set dir [file join $::work own_unit]
    set record [own_m1_record 8 3.75 $dir]
    set here [pwd]
    cd $::root
    try {
        exec env LAYOUT_RECORD=$record LAYOUT_OUT=$dir magic -dnull -noconsole \
            -rcfile [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc] layout/dac.tcl \
            < /dev/null > [file join $dir magic.log] 2>@1
    } finally {
        cd $here
    }
    file join $dir dac.gds
}

set own_unit_script {
import sys
import klayout.db as db
layout = db.Layout()
layout.read(sys.argv[1])
top = layout.top_cell()
for instance in top.each_inst():
    if instance.property(61) in ("XU7", "XU8", "XU9"):
        print(instance.property(61), instance.cell.name)
for name in ("dac_unit", "dac_unit_8"):
    cell = layout.cell(name)
    for instance in cell.each_inst():
        if instance.property(61) == "M1":
            print(name, "M1", round(instance.dbbox().height(), 3))
}

test layout-check-own-unit "unit 8 of its own size sits in its slot as dac_unit_8, and the column passes" -body {
    set gds [own_unit_gds]
    lassign [run_command layout-check --gds $gds] code output
    set row [regexp -line -inline {^\s+4\s.*$} $output]
    set cells [exec $python -c $own_unit_script $gds]
    lassign [regexp -all -inline -line {^dac_unit\S* M1 (\S+)$} $cells] - shared - own
    list $code [regexp {\s8\s+D8\s+IREF\s+XU8$} [lindex $row 0]] [lindex [split $output \n] end] \
        [lsort [regexp -all -inline -line {^XU\d+ \S+$} $cells]] [expr {$own < $shared - 1.5}]
} -result {0 1 {layout-check: passed} {{XU7 dac_unit} {XU8 dac_unit_8} {XU9 dac_unit}} 1}
