# The bandgap PNP's characterisation: the command, its report and reader, and the hand check

source [file join $::root lib bgr characterise.tcl]
source [file join $::root tests command.tcl]

set limits [file join $::root signoff bgr.limits.toml]
set work [makeDirectory bgr_characterise_work]

proc case {name} {
    file join $::root tests cases bgr $name
}

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# the whole characterisation, once for the file
set fresh [file join $work characterisation.rst]
set started [clock milliseconds]
lassign [run_command bgr characterise --work [file join $work runs] --out $fresh] code output
puts [format "    characterisation: exit %d in %.1f s" $code [expr {([clock milliseconds] - $started) / 1000.0}]]
if {$code} {
    puts $output
}
set data [bgr::read_report $fresh]

# hand check

foreach temp {27 125} {
    test hand-check-$temp "dVBE at 1 uA within 2% of kT/q ln 8 at $temp C at every process" -body {
        set ideal [bgr::ideal_mv $temp]
        set column [lsearch -real [dict get $data currents] 1]
        set worst 0
        dict for {process rows} [dict get $data dvbe] {
            set values [dict get $rows $temp]
            puts [format "    %s at %s C, kT/q ln 8 %.3f mV: %s" $process $temp $ideal [join [lmap current \
                [dict get $data currents] value $values {format "%s uA %.3f mV (%+.2f%%)" $current $value \
                [expr {100 * ($value / $ideal - 1)}]}] {, }]]
            set worst [expr {max($worst, abs([lindex $values $column] / $ideal - 1))}]
        }
        expr {$worst < 0.02}
    } -result 1
}

# dVBE PCT off kT/q ln 8 at the temperature AT and on it elsewhere, in a table of one process
proc off_by {pct {at 27} {temperatures {27 125}} {currents {1}}} {
    set data [dict create currents $currents temperatures $temperatures vbe {} dvbe {}]
    foreach temp $temperatures {
        set value [expr {[bgr::ideal_mv $temp] * ($temp == $at ? 1 + $pct / 100.0 : 1)}]
        dict set data dvbe tt $temp [lrepeat [llength $currents] $value]
    }
    bgr::hand_check $data
}

test hand-check-inside "dVBE 1.99% off passes" -body {
    list [off_by 1.99] [off_by -1.99] [off_by 1.99 125]
} -result {{} {} {}}

test hand-check-past "dVBE 2.01% off fails" -body {
    list [off_by 2.01] [off_by -2.01 125]
} -result {{{tt at 27 C: dVBE at 1 uA lies +2.01% from kT/q ln 8 (53.785 mV), past 2%}} {{tt at 125 C: dVBE at 1 uA lies -2.01% from kT/q ln 8 (71.345 mV), past 2%}}}

test hand-check-cold "dVBE at -40 C is shown but not judged" -body {
    off_by 5 -40 {-40 27 125}
} -result {}

test hand-check-no-column "a table without 1 uA cannot be checked" -body {
    off_by 0 27 {27 125} {0.5 2}
} -result {{the hand check at 1 uA cannot run: the table has no column at 1 uA}}

test hand-check-no-hot "a table without 125 C cannot be checked" -body {
    off_by 0 27 {-40 27}
} -result {{the hand check at 125 C cannot run: the table has no rows at 125 C}}

# order of the figures

test sanity-every-process "VBE falls with temperature and rises with current at every process" -body {
    list [lsort [dict keys [dict get $data vbe]]] [dict get $data temperatures] [bgr::sanity $data]
} -result {{ff fs sf ss tt} {-40 27 125} {}}

test sanity-equal "VBE equal at two currents or two temperatures fails" -body {
    set table [dict create currents {1 2} temperatures {27 125} \
        vbe {tt {27 {680.0 680.0} 125 {480.0 500.0}}} dvbe {tt {27 {54.0 54.0} 125 {54.0 72.0}}}]
    bgr::sanity $table
} -result {{tt at 27 C: VBE 680.000 mV at 2 uA is not above 680.000 mV at 1 uA} {tt at 1 uA: dVBE 54.000 mV at 125 C is not above 54.000 mV at 27 C}}

test report-current-order "a report with VBE falling at a higher current fails the reader" -body {
    bgr::read_report [case characterise_report_current_order.rst]
} -returnCodes error -result "report [case characterise_report_current_order.rst]: tt at 27 C: VBE 697.740 mV at 5 uA is not above 721.863 mV at 2 uA"

test report-temperature-order "a report with VBE rising with temperature fails the reader" -body {
    bgr::read_report [case characterise_report_temperature_order.rst]
} -returnCodes error -match glob -result {*: tt at 0.5 uA: VBE 661.430 mV at 125 C is not below 460.502 mV at 27 C (and *}

test report-case "the tt rows of a report read back" -body {
    set table [bgr::read_report [case characterise_report_tt.rst]]
    list [dict get $table currents] [dict get $table vbe tt 27] [dict get $table dvbe tt 125]
} -result {{0.5 1 2 5 10 20} {661.430 679.572 697.740 721.863 740.293 759.048} {72.272 72.284 72.355 72.625 73.096 74.021}}

# garbled and missing figures

test report-garbled "a garbled figure in a report fails" -body {
    bgr::read_report [case characterise_report_garbled.rst]
} -returnCodes error -match glob -result {*characterise_report_garbled.rst: line 24 of 'VBE (mV) of one unit against emitter current:' holds '679.5x2' where a number belongs}

test report-missing-cell "an empty cell in a report fails" -body {
    bgr::read_report [case characterise_report_missing_cell.rst]
} -returnCodes error -match glob -result {*characterise_report_missing_cell.rst: line 24 of 'VBE*' holds '' where a number belongs}

test report-missing-row "a report without a row fails" -body {
    bgr::read_report [case characterise_report_missing_row.rst]
} -returnCodes error -match glob -result {*: the dVBE table has tt at -40, 27 C, not at -40, 27, 125 C}

test report-missing "a missing report fails" -body {
    bgr::vbe_mv tt 27 1 [case no_such_report.rst]
} -returnCodes error -match glob -result {report */no_such_report.rst cannot be read*}

test log-good "a run's log reads" -body {
    set volts [bgr::read_log [case characterise_log_missing.out] 2]
    list [dict get $volts unit] [dict get $volts array]
} -result {{6.6143029706e-01 6.7957247272e-01} {6.0698684937e-01 6.2514857831e-01}}

foreach {name result} {
    garbled  {*ngspice printed vbe_unit2 = '6.7957x47272e-01', not a number}
    missing  {*characterise_log_missing.out printed no vbe_array3}
    negative {*characterise_log_negative.out: vbe_unit1 = -2.1e-03, where a diode on its forward current sits above VSS}
    error    {*characterise_log_error.out reports 'Error: no such vector v(array7)'}
} {
    test log-$name "a $name figure in a run's log fails" -body {
        bgr::read_log [case characterise_log_$name.out] 6
    } -returnCodes error -match glob -result $result
}

# lookup

test lookup-table "the lookup gives the table's figures at its currents" -body {
    list [bgr::vbe_mv tt 27 1 $fresh] [bgr::dvbe_mv ss 125.0 20 $fresh] \
        [expr {[bgr::vbe_mv ff -40 0.5 $fresh] == [lindex [dict get $data vbe ff -40] 0]}]
} -result [list [lindex [dict get $data vbe tt 27] 1] [lindex [dict get $data dvbe ss 125] end] 1]

test lookup-between "the lookup within 20 uV of a direct run over the core's currents" -body {
    set corner [dict get [bgr::process_corners $limits] tt]
    dict set corner temp 125
    set currents {0.7 1.5}
    set measured [bgr::measure $corner $currents [file join $work between]]
    lmap current $currents unit [dict get $measured unit_mv] dvbe [dict get $measured dvbe_mv] {
        set errors [list [expr {[bgr::vbe_mv tt 125 $current $fresh] - $unit}] \
            [expr {[bgr::dvbe_mv tt 125 $current $fresh] - $dvbe}]]
        puts [format "    tt at 125 C, %s uA: table less run %+.4f mV in VBE, %+.4f mV in dVBE" $current {*}$errors]
        expr {max(abs([lindex $errors 0]), abs([lindex $errors 1])) < 0.02}
    }
} -result {1 1}

test lookup-outside "currents outside the table fail" -body {
    list [catch {bgr::vbe_mv tt 27 0.49 $fresh} message] $message [catch {bgr::dvbe_mv tt 27 20.1 $fresh}]
} -result {1 {emitter current '0.49' uA lies outside the characterisation's 0.5 to 20 uA} 1}

test lookup-temperature "a temperature that the table lacks fails" -body {
    bgr::vbe_mv tt 85 1 $fresh
} -returnCodes error -result {the characterisation has no rows at '85' C (it has -40, 27, 125 C)}

test lookup-process "a process that the table lacks fails" -body {
    bgr::dvbe_mv hh 27 1 $fresh
} -returnCodes error -result {the characterisation has no process 'hh' (it has tt, ss, ff, sf, fs)}

# corners

test corners-from-limits "each process takes the limits file's res and cap, nom where it has none" -body {
    set result {}
    dict for {process corner} [bgr::process_corners $limits] {
        lappend result $process [dict get $corner res] [dict get $corner cap] [dict get $corner vdd]
    }
    set result
} -result {tt nom nom 3.0 ss high high 3.0 ff low low 3.0 sf nom nom 3.0 fs nom nom 3.0}

test corners-disagree "two corners of a process with other res corners fail" -body {
    set file [file join $work disagree.toml]
    write_text $file "\[\[corner\]\]\nname = \"ss_hot\"\nprocess = \"ss\"\nvdd = 3.0\ntemp = 125\nres = \"high\"\n\n\[\[corner\]\]\nname = \"ss_cold\"\nprocess = \"ss\"\nvdd = 3.0\ntemp = -40\nres = \"low\"\n"
    bgr::process_corners $file
} -returnCodes error -match glob -result {*corners ss_hot and ss_cold of process ss have res and cap 'high nom' and 'low nom'*}

# the command

test command-report "the command's report is the committed one, marked as generated" -body {
    set text [read_text $fresh]
    list $code [lindex [split $text \n] 0] [expr {$text eq [read_text [bgr::default_report]]}] \
        [string match "*characterise: passed" $output]
} -result {0 {.. Generated by nascent-sizer bgr characterise from signoff/bgr.limits.toml; do not edit.} 1 1}

test command-help "the command answers --help" -body {
    lassign [run_command bgr characterise --help] code output
    list $code [lindex [split $output \n] 0]
} -result {0 {usage: nascent-sizer bgr characterise [--limits FILE] [--work DIR] [--out FILE]}}

test command-bad-option "an unknown option fails" -body {
    run_command bgr characterise --corner tt
} -result {1 {nascent-sizer: unknown option '--corner'}}

test command-garbled-limits "a garbled limits file fails and leaves the earlier report" -body {
    set out [file join $work kept_limits.rst]
    write_text $out earlier
    lassign [run_command bgr characterise --limits [file join $::root tests cases limits_garbled.toml] \
        --work [file join $work garbled_limits] --out $out] code output
    list $code [string match "nascent-sizer: limits file *limits_garbled.toml: *" $output] [read_text $out]
} -result {1 1 earlier}

test command-dead-ngspice "a failed run fails and leaves the earlier report" -body {
    set out [file join $work kept_dead.rst]
    write_text $out earlier
    set path $::env(PATH)
    set ::env(PATH) [file join $::root tests cases fake_ngspice dead]:$path
    lassign [run_command bgr characterise --work [file join $work dead] --out $out] code output
    set ::env(PATH) $path
    list $code [lindex [split $output \n] end] [read_text $out]
} -match glob -result {1 {nascent-sizer: process tt at -40 C: ngspice failed in */dead/tt_-40: *} earlier}

cleanupTests
