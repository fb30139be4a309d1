# The iref bench: its checks, and the bench on the stand-in cores

source [file join $::root lib bgr iref_bench.tcl]
source [file join $::root tests command.tcl]

set work [makeDirectory bgr_iref_work]

# searches kept apart from the project's own, fresh for every run of the file
set env(NASCENT_IREF_CACHE) [file join $work kept]
file delete -force $env(NASCENT_IREF_CACHE)
set limits [file join $::root signoff bgr.limits.toml]
set centre [bgr::iref::centre $limits]

proc case {name} {
    file join $::root tests cases bgr $name
}

proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# 64 codes falling by 0.15 uA from 24 uA
proc falling {} {
    set curve {}
    for {set code 0} {$code < 64} {incr code} {
        lappend curve [expr {24.0 - 0.15 * $code}]
    }
    return $curve
}

# the bench's command, exit code and output with stderr
proc bench {args} {
    run_command bgr iref-bench {*}$args
}

# header of a corner of the limits file at TEMP, on its _mm section with SEED if one is given
proc header {name corner temp {seed ""}} {
    set corner [dict replace [spice::corner $::limits $corner] temp $temp]
    write_file [file join $::work $name.spice] [kit::header $corner [expr {$seed ne ""}] $seed]
}

# The curve

test iref-falls "a falling curve passes, and its steps are the largest change and the smallest fall in % of 20 uA" -body {
    bgr::iref::check_falling [falling]
    set steps [bgr::iref::steps {24.0 23.8 23.7 23.65 23.7} $centre]
    list [format %.4f [dict get $steps max]] [format %.4f [dict get $steps min]]
} -result {1.0000 -0.2500}

foreach {name code value} {first 0 23.8 middle 40 18.2 last 63 14.75} {
    test iref-out-of-order-$name "the curve with its $name point out of order fails, naming the code" -body {
        set curve [falling]
        lset curve $code $value
        bgr::iref::check_falling $curve
    } -returnCodes error -match glob -result [format "*code %d reads * uA, not below code %d's *" \
        [expr {max($code, 1)}] [expr {max($code, 1) - 1}]]
}

test iref-flat-step "a step that holds IREF fails, and one that falls by 1 pA passes" -body {
    set curve [falling]
    lset curve 20 [lindex $curve 19]
    set flat [catch {bgr::iref::check_falling $curve}]
    lset curve 20 [expr {[lindex $curve 19] - 1e-6}]
    list $flat [catch {bgr::iref::check_falling $curve}]
} -result {1 0}

test iref-pick-ties "a tie goes to the lower code in either order, and the nearer code wins by a hair" -body {
    list [bgr::iref::pick {20.5 19.5} 20] [bgr::iref::pick {19.5 20.5} 20] \
        [bgr::iref::pick {20.5 19.75} 20] [bgr::iref::pick {20.25 19.5} 20] [bgr::iref::pick [falling] 20]
} -result {0 0 1 0 27}

# Settling, start-up and the fresh power-up

test iref-slot-reading "the reading at a slot's end is interpolated, and the slot settles at its last point outside 0.1%" -body {
    lassign [bgr::iref::slot_reading {0 1 2 3 4} {0 10 10.02 10.005 10} 0 0 3.5] reading last settle
    list [format %.6f $reading] $last $settle
} -result {10.002500 3 2}

test iref-settle-limit "a slot that settles at half its length passes and one just after fails" -body {
    list [catch {bgr::iref::check_settled 5 2.5e-6 5e-6}] [catch {bgr::iref::check_settled 5 2.501e-6 5e-6} message] $message
} -result {0 1 {IREF at code 5 has not settled: it lies outside 0.1% of its reading until 2.5 us into its 5 us slot, later than 0.5 of the slot}}

test iref-start-limit "IREF at 10% of the centre after the power-up passes and just under fails" -body {
    list [catch {bgr::iref::check_started 0 2.0 20}] [catch {bgr::iref::check_started 0 1.999 20}]
} -result {0 1}

test iref-agree-limit "the fresh power-up may differ from the curve by 0.1% of the centre and no more" -body {
    list [catch {bgr::iref::check_agrees 30 20.0 20.0199 20}] [catch {bgr::iref::check_agrees 30 20.0 19.9799 20}]
} -result {0 1}

# Headers and decks

test iref-header "the run's conditions come from its header, and the search's header keeps the seed and the _mm section" -body {
    set text [kit::header [spice::corner $limits ss_hot] 1 5]
    set trim [bgr::iref::retarget $text 27 3.3]
    list [bgr::iref::conditions $text ss_hot] [regexp -all -line {^\.temp 27$} $trim] [regexp -all -line {^\.param vdd=3.3$} $trim] \
        [regexp -all -line {^\.option seed=5$} $trim] [regexp -all -line {^\.param MC_MM_SWITCH=1$} $trim] \
        [expr {[llength [split $trim \n]] == [llength [split $text \n]]}]
} -result {{temp 125 vdd 3.0 process ss res high cap high} 1 1 1 1 1}

foreach {name from to message} {
    no-temp {.temp 125} {} {header h has 0 .temp lines, not one}
    two-vdd {.param vdd=3.0} ".param vdd=3.0\n.param vdd=3.0" {header h has 2 .param vdd lines, not one}
    no-process parameters_fet_ss parameters_fet {header h includes 0 of the kit's parameters_fet_*.spice files, so its process corner is not known}
} {
    test iref-header-$name "a header with $name fails" -body {
        bgr::iref::conditions [string map [list $from $to] [kit::header [spice::corner $limits ss_hot]]] h
    } -returnCodes error -result $message
}

test iref-trim-source "trim bit 5 follows AVDD up low and rises once, at the start of code 32's slot" -body {
    set codes {}
    for {set code 0} {$code < 64} {incr code} {
        lappend codes $code
    }
    list [bgr::iref::bit_source 5 $codes] [bgr::iref::bit_source 0 {1 0}]
} -result {{Vtrim5 drive5 0 pwl(0 0 1e-6 0 0.000205 0 0.00020501 {vdd})} {Vtrim0 drive0 0 pwl(0 0 1e-6 {vdd} 5e-05 {vdd} 5.001e-05 0)}}

# The bench on the stand-in core

set nominal [header tt_125 tt 125]
set drawn [header tt_125_seed2 tt 125 2]

test iref-bench-tt "the stand-in at tt and 125 C prints its figures, trimmed within half the largest step of the centre" -body {
    lassign [bench --header $nominal --netlist [case iref_core_falling.spice] --dir [file join $work tt_125]] code output
    puts [join [lmap line [split $output \n] {string cat "    " $line}] \n]
    set figures [ngspice::figures [split $output \n]]
    set half_step [expr {[dict get $figures trim_step_max_pct] * $centre / 200}]
    list $code [lsort [dict keys $figures]] [expr {abs([dict get $figures trimmed_ua] - $centre) <= $half_step}] \
        [expr {abs([dict get $figures iref_ua] / [dict get $figures trimmed_ua] - 1) < 0.005}]
} -result {0 {iref_ua trim_code trim_step_max_pct trim_step_min_pct trimmed_ua} 1 1}

# the body's resistance at the end of the run in DIR
proc body {dir} {
    set raw [bgr::iref::read_raw [file join $dir iref.raw]]
    set ends [lmap name {v(xdut.xr1.t1) v(xdut.xr1.t2) i(v.xdut.vsense)} {lindex [bgr::iref::column $raw $name] end}]
    expr {([lindex $ends 0] - [lindex $ends 1]) / [lindex $ends 2]}
}

test iref-draw-kept "seed 2's share of the unit is the same in the search, at the code found and at 125 C" -body {
    bgr::iref::run $drawn [case iref_core_falling.spice] [file join $work seed2_125] $limits
    set shares {}
    foreach {run temp} {search 27 trimmed 27 run 125} {
        set share [expr {[body [file join $work seed2_125 $run]] / [body [file join $work tt_125 $run]] - 1}]
        puts [format "    seed 2, %-7s at %3d C: body %.3f ohm, draw %+.7f%%" $run $temp [body [file join $work seed2_125 $run]] [expr {100 * $share}]]
        lappend shares $share
    }
    lassign $shares search trimmed hot
    list [expr {abs($search - $trimmed) < 1e-7}] [expr {abs($trimmed - $hot) < 1e-7}] [expr {abs($search) > 1e-3}]
} -result {1 1 1}

test iref-raw-truncated "a raw file short of one value fails" -body {
    set channel [open [file join $work tt_125 search iref.raw] rb]
    set data [read $channel]
    close $channel
    set channel [open [file join $work short.raw] wb]
    puts -nonewline $channel [string range $data 0 end-8]
    close $channel
    bgr::iref::read_raw [file join $work short.raw]
} -returnCodes error -match glob -result {raw file * holds * bytes of values, not the * of * points}

test iref-raw-no-figure "a current that the run did not write fails" -body {
    bgr::iref::column [bgr::iref::read_raw [file join $work tt_125 search iref.raw]] i(vnone)
} -returnCodes error -result {the run wrote no i(vnone)}

test iref-slot-short "slots of 1 us leave the stand-in unsettled, and the run fails naming the code" -setup {
    set saved $bgr::iref::slot
    set bgr::iref::slot 1e-6
} -body {
    bgr::iref::run $nominal [case iref_core_falling.spice] [file join $work slot_short] $limits
} -cleanup {
    set bgr::iref::slot $saved
} -returnCodes error -match glob -result {IREF at code 1 has not settled: it lies outside 0.1% of its reading until 0.* us into its 1 us slot*}

test iref-bench-msb-short "the core whose MSB is worth 30 codes fails at code 32" -body {
    bench --header $nominal --netlist [case iref_core_msb_short.spice] --dir [file join $work msb_short]
} -match glob -result {1 *nascent-sizer: IREF does not fall with the trim code: code 32 reads * uA, not below code 31's * uA*}

test iref-bench-dead "the core that never starts fails after the power-up" -body {
    bench --header $nominal --netlist [case iref_core_dead.spice] --dir [file join $work dead]
} -match glob -result {1 *nascent-sizer: the core did not start: IREF reads 0 uA at code 0 after the power-up*}

# The command's failures

test iref-bench-no-header "a missing header exits 1" -body {
    bench --header [file join $work none.spice] --netlist [case iref_core_falling.spice] --dir [file join $work none]
} -result [list 1 "nascent-sizer: the bench's header '[file join $work none.spice]' cannot be read"]

test iref-bench-no-netlist "a missing netlist exits 1" -body {
    bench --header $nominal --netlist [file join $work none.spice] --dir [file join $work none]
} -result [list 1 "nascent-sizer: the bench's netlist '[file join $work none.spice]' cannot be read"]

test iref-bench-no-dir "no folder and no SIGNOFF_DIR exits 1" -body {
    set saved [array get ::env SIGNOFF_*]
    array unset ::env SIGNOFF_*
    set result [bench --header $nominal --netlist [case iref_core_falling.spice]]
    array set ::env $saved
    return $result
} -result {1 {nascent-sizer: bgr iref-bench needs --dir or its SIGNOFF_ variable}}

test iref-bench-failed-simulation "a netlist without the bgr subcircuit makes ngspice fail, and the bench exits 1" -body {
    set text [string map {".subckt bgr " ".subckt bgr_other " ".ends bgr" ".ends bgr_other"} \
        [bgr::iref::read_text [case iref_core_falling.spice] netlist]]
    set netlist [write_file [file join $work other.spice] $text]
    bench --header $nominal --netlist $netlist --dir [file join $work other]
} -match glob -result {1 *nascent-sizer: ngspice * in *other/search*}

test iref-bench-help "--help exits 0 with the usage" -body {
    lassign [bench --help] code output
    list $code [string match "usage: nascent-sizer bgr iref-bench *" $output]
} -result {0 1}

# the search at 27 C kept between the runs of one corner and draw
test iref-search-kept "a run at another temperature takes the search kept by the first, and its figures agree" -setup {
    set saved $env(NASCENT_IREF_CACHE)
    set env(NASCENT_IREF_CACHE) [file join $work kept_fresh]
    file delete -force $env(NASCENT_IREF_CACHE)
} -body {
    lassign [bench --header [header tt_85 tt 85] --netlist [case iref_core_falling.spice] --dir [file join $work kept_first]] first_code first
    set added [llength [glob -nocomplain -directory $env(NASCENT_IREF_CACHE) *.tcl]]
    lassign [bench --header [header tt_60 tt 60] --netlist [case iref_core_falling.spice] --dir [file join $work kept_second]] second_code second
    set figures [lmap output [list $first $second] {ngspice::figures [split $output \n]}]
    set same [expr {[dict remove [lindex $figures 0] iref_ua] eq [dict remove [lindex $figures 1] iref_ua]}]
    list $first_code $second_code $added [regexp {kept from an earlier run} $first] \
        [regexp {kept from an earlier run} $second] $same
} -cleanup {
    set env(NASCENT_IREF_CACHE) $saved
} -result {0 0 1 0 1 1}

test iref-search-kept-garbled "a kept search that cannot be read fails the run" -setup {
    set saved $env(NASCENT_IREF_CACHE)
    set env(NASCENT_IREF_CACHE) [file join $work kept_fresh]
} -body {
    foreach kept [glob -directory $env(NASCENT_IREF_CACHE) *.tcl] {
        set channel [open $kept w]
        puts $channel "curve \x7b1 2"
        close $channel
    }
    lassign [bench --header [header tt_85 tt 85] --netlist [case iref_core_falling.spice] --dir [file join $work kept_garbled]] code output
    list $code [regexp {cannot be read; delete it} $output]
} -cleanup {
    set env(NASCENT_IREF_CACHE) $saved
} -result {1 1}

test iref-search-failure-kept "a failed search is kept, and the next temperature of the same draw fails with it" -setup {
    set saved $env(NASCENT_IREF_CACHE)
    set env(NASCENT_IREF_CACHE) [file join $work kept_dead]
    file delete -force $env(NASCENT_IREF_CACHE)
} -body {
    lassign [bench --header [header tt_85 tt 85] --netlist [case iref_core_dead.spice] --dir [file join $work dead_first]] first_code first
    lassign [bench --header [header tt_60 tt 60] --netlist [case iref_core_dead.spice] --dir [file join $work dead_second]] second_code second
    list $first_code $second_code [regexp {kept from an earlier run} $first] [regexp {\(kept from an earlier run of the same deck\)} $second]
} -cleanup {
    set env(NASCENT_IREF_CACHE) $saved
} -result {1 1 0 1}

test iref-bench-dispatched "nascent-sizer bgr dispatches iref-bench" -body {
    lassign [run_command bgr iref-bench --help] code output
    list $code [string match "usage: nascent-sizer bgr iref-bench *" $output]
} -result {0 1}

cleanupTests
