# Runs every tests/*.test file and ends with one line "N passed, N failed".
# A failure named in tests/misses is a listed miss: printed, and left out of the count of failures.

package require tcltest 2
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
set ::root [file dirname $here]

file mkdir [file join $::root build tests]
configure -testdir $here -tmpdir [file join $::root build tests] -singleproc 1 -verbose {e}
foreach {option value} $argv {
    configure $option $value
}

# listed misses: NAME followed by its reason
set misses {}
if {[file exists [file join $here misses]]} {
    set channel [open [file join $here misses] r]
    foreach line [split [read $channel] \n] {
        if {[regexp {^\s*(#|$)} $line]} {
            continue
        }
        if {![regexp {^(\S+)\s+(.+)$} $line -> name reason]} {
            puts stderr "tests/misses: cannot read line '$line'"
            exit 2
        }
        dict set misses $name $reason
    }
    close $channel
}

# remember the name of every test that fails
# count every test as it runs, because cleanupTests resets tcltest's own counts after each file
set failed {}
set passed 0
rename ::test {}
proc ::test {name args} {
    set failures $::tcltest::numTests(Failed)
    set passes $::tcltest::numTests(Passed)
    uplevel 1 [list tcltest::test $name {*}$args]
    if {$::tcltest::numTests(Failed) > $failures} {
        lappend ::failed $name
    } elseif {$::tcltest::numTests(Passed) > $passes} {
        incr ::passed
    }
}

# -file PATTERNS picks some of the files while working
foreach file [lsort [glob -directory $here *.test]] {
    if {![llength [lmap pattern [configure -file] {expr {[string match $pattern [file tail $file]] ? 1 : [continue]}}]]} {
        continue
    }
    puts "== [file tail $file]"
    if {[catch {source $file} message]} {
        puts "error in [file tail $file]: $message"
        lappend failed [file tail $file]
    }
}

set unlisted 0
foreach name $failed {
    if {[dict exists $misses $name]} {
        puts "listed miss: $name ([dict get $misses $name])"
    } else {
        incr unlisted
    }
}
foreach name [dict keys $misses] {
    if {$name ni $failed} {
        puts "listed miss now passes or did not run: $name"
    }
}
puts "$passed passed, $unlisted failed"
exit [expr {$unlisted > 0}]
