# Runs every tests/*.test file and ends with one line "N passed, N failed".
# A failure named in tests/misses is a listed miss: printed, and left out of the count of failures.
#
#   tclsh tests/all.tcl [-jobs N] [-file "a.test b.test"] [-testdir DIR] [-build DIR] [tcltest options]
#
# The files run as N child processes side by side (default 2), the longest first, each with its own
# temporary folder under -build (default build/tests). A file that declares "# needs: extracted" or
# "# needs: schematic" in its first 20 lines starts once the suite's extracted views
# (tests/extracted.tcl) or its runs on the committed schematic (tests/schematic.tcl) are made, each
# once for the whole suite. Each file's output is printed whole when it ends, with its wall time; the
# suite ends with a table of the times and the total. The times are reported, never judged.
# -testdir (default this folder) holds the .test files and their misses.

package require tcltest 2

set here [file dirname [file normalize [info script]]]
set ::root [file dirname $here]

# Files in the order they are started, heaviest first by the times this runner prints; the rest
# follow by name. The order only balances the processes, and every file runs whatever its place. A
# file that waits for a preparation is passed over until it is made.
set heaviest {rails_draws.test sizer.test respin.test oxide.test settle.test layout_extracted.test
    oxide_probe.test verilog_a.test decoupling.test loop.test modulator_cosim.test stage.test}

# runs one file in this process and ends with a line the parent reads: "result: PASSED {FAILED ...}"
proc worker {file options} {
    fconfigure stdout -buffering line
    namespace import tcltest::*
    configure -testdir [file dirname $file] -singleproc 1 -verbose {e}
    foreach {option value} $options {
        configure $option $value
    }
    # count every test as it runs, because cleanupTests resets tcltest's own counts
    set ::suite::failed {}
    set ::suite::passed 0
    rename ::test {}
    proc ::test {name args} {
        set failures $::tcltest::numTests(Failed)
        set passes $::tcltest::numTests(Passed)
        uplevel 1 [list tcltest::test $name {*}$args]
        if {$::tcltest::numTests(Failed) > $failures} {
            lappend ::suite::failed $name
        } elseif {$::tcltest::numTests(Passed) > $passes} {
            incr ::suite::passed
        }
    }
    if {[catch {uplevel #0 [list source $file]} message]} {
        puts "error in [file tail $file]: $message"
        lappend ::suite::failed [file tail $file]
    }
    puts [list result: $::suite::passed $::suite::failed]
    exit 0
}

namespace eval ::suite {}

# the runner's own options; the rest go to tcltest in every child
if {[llength $argv] % 2} {
    puts stderr "tests/all.tcl: options come in pairs, and '[lindex $argv end]' has no value"
    exit 2
}
set jobs 2
set patterns {}
set options {}
set worker_file ""
set testdir $here
set build [file join $::root build tests]
foreach {option value} $argv {
    switch -- $option {
        -jobs {
            if {![string is integer -strict $value] || $value < 1} {
                puts stderr "tests/all.tcl: -jobs needs a positive whole number, not '$value'"
                exit 2
            }
            set jobs $value
        }
        -file {
            set patterns $value
        }
        -worker {
            set worker_file $value
        }
        -testdir {
            set testdir [file normalize $value]
        }
        -build {
            set build [file normalize $value]
        }
        default {
            lappend options $option $value
        }
    }
}
if {$worker_file ne ""} {
    worker $worker_file $options
}

# the children find the suite's shared views under the same folder (tests/extracted.tcl)
set ::env(NASCENT_TESTS_BUILD) $build

# the preparations that a file may name in "# needs: NAME ...", each a command run as a child
set preparations [dict create \
    extracted [list [info nameofexecutable] [file join $here extracted.tcl] [file join $build shared extracted] c rc] \
    schematic [list [info nameofexecutable] [file join $here schematic.tcl] [file join $build shared schematic]]]

# listed misses: NAME followed by its reason
set misses {}
if {[file exists [file join $testdir misses]]} {
    set channel [open [file join $testdir misses] r]
    foreach line [split [read $channel] \n] {
        if {[regexp {^\s*(#|$)} $line]} {
            continue
        }
        if {![regexp {^(\S+)\s+(.+)$} $line -> name reason]} {
            puts stderr "[file join $testdir misses]: cannot read line '$line'"
            exit 2
        }
        dict set misses $name $reason
    }
    close $channel
}

# the files picked by -file (all by default), in the order they start
set files {}
foreach file [lsort [glob -nocomplain -directory $testdir -tails *.test]] {
    if {[llength $patterns] && ![llength [lmap pattern $patterns {
            expr {[string match $pattern $file] ? 1 : [continue]}}]]} {
        continue
    }
    lappend files $file
}
if {![llength $files]} {
    puts stderr "tests/all.tcl: no test file in $testdir[expr {[llength $patterns] ? " matches '$patterns'" : ""}]"
    exit 2
}
set ordered [lmap name $heaviest {expr {$name in $files ? $name : [continue]}}]
lappend ordered {*}[lmap name $files {expr {$name in $ordered ? [continue] : $name}}]

# what each file needs, from its "# needs: NAME ..." line among its first 20
set needs {}
set needed {}
foreach name $ordered {
    set channel [open [file join $testdir $name] r]
    set head [lrange [split [read $channel] \n] 0 19]
    close $channel
    dict set needs $name {}
    foreach line $head {
        if {[regexp {^# needs: (.+)$} $line -> list]} {
            foreach preparation $list {
                if {![dict exists $preparations $preparation]} {
                    puts stderr "tests/all.tcl: $name needs '$preparation', which the runner does not make"
                    exit 2
                }
                dict lappend needs $name $preparation
                if {$preparation ni $needed} {
                    lappend needed $preparation
                }
            }
        }
    }
}

# the queue: the needed preparations first, then the files
set queue {}
foreach preparation $needed {
    lappend queue [list prepare $preparation]
}
foreach name $ordered {
    lappend queue [list file $name]
}

set ::running {}
set ::ready {}
set ::output {}
set ::times {}
set ::failed {}
set ::passed 0
set ::begun [clock milliseconds]
set ::left [llength $queue]
file mkdir $build

proc start {kind name} {
    global here testdir build options preparations
    if {$kind eq "prepare"} {
        set command [dict get $preparations $name]
        puts "-- preparing $name"
    } else {
        set tmpdir [file join $build [file rootname $name]]
        file delete -force $tmpdir
        file mkdir $tmpdir
        set command [list [info nameofexecutable] [file join $here all.tcl] -worker [file join $testdir $name] \
            -tmpdir $tmpdir {*}$options]
        puts "-- starting $name"
    }
    set channel [open |[list {*}$command 2>@1] r]
    fconfigure $channel -blocking 0 -buffering line
    dict set ::running $channel [list $kind $name [clock milliseconds]]
    dict set ::output $channel ""
    fileevent $channel readable [list collect $channel]
}

proc collect {channel} {
    set text [read $channel]
    dict append ::output $channel $text
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set code [catch {close $channel} message]
    lassign [dict get $::running $channel] kind name started
    set output [dict get $::output $channel]
    dict unset ::running $channel
    dict unset ::output $channel
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
    if {$kind eq "prepare"} {
        if {$code} {
            puts "== preparation $name failed, so the tests that read it fail:\n$output$message"
        } else {
            puts "== preparation $name made in [format %.1f $seconds] s"
            puts -nonewline $output
            lappend ::ready $name
        }
        lappend ::times "($name)" $seconds
    } else {
        set lines [split [string trimright $output \n] \n]
        set last [lindex $lines end]
        puts "== $name"
        if {[catch {llength $last}] || [lindex $last 0] ne "result:" || [llength $last] != 3
                || ![string is integer -strict [lindex $last 1]]} {
            # a file that crashed, or exited before the runner could count it
            puts [join $lines \n]
            if {$code} {
                puts $message
            }
            puts "error in $name: it ended without its result line"
            lappend ::failed $name
        } else {
            foreach line [lrange $lines 0 end-1] {
                puts $line
            }
            incr ::passed [lindex $last 1]
            lappend ::failed {*}[lindex $last 2]
        }
        puts [format "time: %s %.1f s" $name $seconds]
        lappend ::times $name $seconds
    }
    incr ::left -1
    schedule
}

# starts what may start: a file whose preparations are ready or have failed
proc schedule {} {
    global jobs
    set index 0
    while {[dict size $::running] < $jobs && $index < [llength $::queue]} {
        lassign [lindex $::queue $index] kind name
        set waiting 0
        if {$kind eq "file"} {
            foreach preparation [dict get $::needs $name] {
                if {$preparation ni $::ready && [preparing $preparation]} {
                    set waiting 1
                }
            }
        }
        if {$waiting} {
            incr index
            continue
        }
        set ::queue [lreplace $::queue $index $index]
        start $kind $name
    }
    if {$::left == 0} {
        set ::done 1
    }
}

# whether PREPARATION is still queued or running
proc preparing {preparation} {
    if {[list prepare $preparation] in $::queue} {
        return 1
    }
    foreach {channel entry} $::running {
        if {[lrange $entry 0 1] eq [list prepare $preparation]} {
            return 1
        }
    }
    return 0
}

puts "running [llength $ordered] files, $jobs at a time"
schedule
if {$::left > 0} {
    vwait ::done
}

puts "== wall time of each file, in the order they ended"
foreach {name seconds} $::times {
    puts [format "%-24s %7.1f s" $name $seconds]
}
puts [format "%-24s %7.1f s" total [expr {([clock milliseconds] - $::begun) / 1000.0}]]

set unlisted 0
foreach name $::failed {
    if {[dict exists $misses $name]} {
        puts "listed miss: $name ([dict get $misses $name])"
    } else {
        incr unlisted
    }
}
foreach name [dict keys $misses] {
    if {$name ni $::failed} {
        puts "listed miss now passes or did not run: $name"
    }
}
puts "$::passed passed, $unlisted failed"
exit [expr {$unlisted > 0}]
