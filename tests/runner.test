# The test runner: counts over files run side by side, a file that fails, crashes or errors, listed
# misses, preparations, and bad options

set work [makeDirectory runner_work]
set runner [file join $::root tests all.tcl]

# a folder of test files copied from tests/cases/runner, with MISSES as its misses file if given
proc suite_folder {name files {misses ""}} {
    set folder [file join $::work $name]
    file delete -force $folder
    file mkdir $folder
    foreach file $files {
        file copy [file join $::root tests cases runner $file] $folder
    }
    if {$misses ne ""} {
        set channel [open [file join $folder misses] w]
        puts -nonewline $channel $misses
        close $channel
    }
    return $folder
}

# runs COMMAND; returns its exit status and its output's lines
proc status {command} {
    set code [catch {exec {*}$command 2>@1} output options]
    if {$code} {
        set code [expr {[lindex [dict get $options -errorcode] 0] eq "CHILDSTATUS"
            ? [lindex [dict get $options -errorcode] 2] : "not run: $output"}]
    }
    list $code [lsearch -all -inline -not -exact [split $output \n] "child process exited abnormally"]
}

# runs the runner on FOLDER; returns its exit status and its output's lines
proc run_suite {folder args} {
    status [list [info nameofexecutable] $::runner -testdir $folder -build [file join $folder build] {*}$args]
}

test runner-counts "two files side by side add up, and the one failure fails the suite" -body {
    lassign [run_suite [suite_folder counts {passes.test fails.test}] -jobs 2] code lines
    list $code [lindex $lines end]
} -result {1 {3 passed, 1 failed}}

test runner-counts-one-job "the same files one at a time give the same counts" -body {
    lassign [run_suite [suite_folder one_job {passes.test fails.test}] -jobs 1] code lines
    list $code [lindex $lines end]
} -result {1 {3 passed, 1 failed}}

test runner-block "a file's output is printed whole between its name and its time" -body {
    lassign [run_suite [suite_folder block {passes.test fails.test}]] code lines
    set first [lsearch -exact $lines "== passes.test"]
    set last [lsearch -exact $lines "time: passes.test [lindex [regexp -inline {time: passes.test (\S+ s)} [join $lines \n]] 1]"]
    set block [lrange $lines $first $last]
    list [expr {$first >= 0 && $last > $first}] [lsearch -exact $block "passes.test says hello"] \
        [llength [lsearch -all -glob $block "*fails.test*"]]
} -result {1 1 0}

test runner-table "the table gives each file's time and the total" -body {
    lassign [run_suite [suite_folder table {passes.test fails.test}]] code lines
    set table [lrange $lines [lsearch -exact $lines "== wall time of each file, in the order they ended"]+1 end-1]
    lsort [lmap line $table {
        expr {[regexp {^(\S+) +\d+\.\d s$} $line -> name] ? $name : "unread: $line"}
    }]
} -result {fails.test passes.test total}

test runner-crash "a file that ends its process before its count fails, with its name" -body {
    lassign [run_suite [suite_folder crash {passes.test crashes.test}]] code lines
    list $code [lindex $lines end] [expr {"error in crashes.test: it ended without its result line" in $lines}]
} -result {1 {2 passed, 1 failed} 1}

test runner-error "an error outside a test fails the file, and its tests that passed still count" -body {
    lassign [run_suite [suite_folder error {errors.test}]] code lines
    list $code [lindex $lines end] [expr {"error in errors.test: a deliberate error outside a test" in $lines}]
} -result {1 {1 passed, 1 failed} 1}

test runner-listed-miss "a listed failure is printed and not counted" -body {
    lassign [run_suite [suite_folder miss {fails.test} "runner-fails-fail fails on purpose\n"]] code lines
    list $code [lindex $lines end] [lsearch -inline -glob $lines "listed miss:*"]
} -result {0 {1 passed, 0 failed} {listed miss: runner-fails-fail (fails on purpose)}}

test runner-miss-passes "a listed miss that passes is named" -body {
    lassign [run_suite [suite_folder miss_passes {passes.test} "runner-passes-one no longer fails\n"]] code lines
    list $code [lindex $lines end] [lsearch -inline -glob $lines "listed miss now passes*"]
} -result {0 {2 passed, 0 failed} {listed miss now passes or did not run: runner-passes-one}}

test runner-misses-garbled "a misses line without a reason stops the suite" -body {
    lassign [run_suite [suite_folder misses_garbled {passes.test} "runner-fails-fail\n"]] code lines
    list $code [lindex $lines end]
} -match glob -result {2 {*misses: cannot read line 'runner-fails-fail'}}

test runner-needs-unknown "a file that needs what the runner does not make stops the suite" -body {
    lassign [run_suite [suite_folder needs_unknown {needs_unknown.test}]] code lines
    list $code [lindex $lines end]
} -result {2 {tests/all.tcl: needs_unknown.test needs 'nokit_views', which the runner does not make}}

# magic is left off the path, so the extraction fails at its first drawing
test runner-preparation-fails "a failed preparation fails the files that need it" -body {
    set tools [file join $work tools]
    file mkdir $tools
    file delete [file join $tools tclsh]
    file link -symbolic [file join $tools tclsh] [info nameofexecutable]
    set folder [suite_folder preparation {passes.test needs_extracted.test}]
    lassign [status [list env PATH=$tools [info nameofexecutable] $runner -testdir $folder \
        -build [file join $folder build]]] code lines
    list $code [lindex $lines end] [llength [lsearch -all -glob $lines "== preparation extracted failed*"]] \
        [llength [lsearch -all -exact $lines "==== runner-needs-views FAILED"]] \
        [expr {[lsearch -glob $lines "*the suite's extracted views are not made*"] >= 0}]
} -result {1 {2 passed, 1 failed} 1 1 1}

test runner-no-file "a pattern that picks no file stops the suite" -body {
    lassign [run_suite [suite_folder no_file {passes.test}] -file nokit.test] code lines
    list $code [lindex $lines end]
} -match glob -result {2 {tests/all.tcl: no test file in * matches 'nokit.test'}}

test runner-bad-jobs "a count of processes that is not a positive whole number stops the suite" -body {
    list [lindex [run_suite [suite_folder jobs {passes.test}] -jobs 0] 0] \
        [lindex [run_suite [suite_folder jobs {passes.test}] -jobs two] 1 end]
} -result {2 {tests/all.tcl: -jobs needs a positive whole number, not 'two'}}

test runner-odd-options "an option without its value stops the suite" -body {
    status [list [info nameofexecutable] $runner -jobs]
} -result {2 {{tests/all.tcl: options come in pairs, and '-jobs' has no value}}}

# the readers of the suite's shared runs, on runs files written here
source [file join $::root tests extracted.tcl]
source [file join $::root tests schematic.tcl]

# runs SCRIPT with the suite's build folder at FOLDER, and puts the old one back
proc with_build {folder script} {
    set saved [array get ::env NASCENT_TESTS_BUILD]
    set ::env(NASCENT_TESTS_BUILD) $folder
    try {
        uplevel 1 $script
    } finally {
        unset ::env(NASCENT_TESTS_BUILD)
        array set ::env $saved
    }
}

proc write_runs {folder kind name text} {
    file mkdir [file join $folder shared $kind]
    set channel [open [file join $folder shared $kind $name] w]
    puts $channel $text
    close $channel
}

test runner-schematic-reads "a run that was made is read, and one that failed raises its message" -body {
    set folder [file join $work schematic_runs]
    write_runs $folder schematic runs.tcl [list spice [list ok /nowhere/spice] settle_tt [list failed "ngspice stopped"]]
    with_build $folder {
        list [suite_schematic spice] [catch {suite_schematic settle_tt} message] $message \
            [catch {suite_schematic rout_tt} message] $message
    }
} -match glob -result {/nowhere/spice 1 {the suite's run settle_tt failed: ngspice stopped} 1 {the suite's schematic runs in * lack 'rout_tt'}}

test runner-schematic-missing "schematic runs that were not made fail the reader" -body {
    with_build [file join $work no_runs] {
        suite_schematic spice
    }
} -returnCodes error -match glob -result {the suite's schematic runs are not made: */shared/schematic/runs.tcl is missing*}

test runner-views-lacking "extracted views without the asked parasitics, or with a file gone, fail the reader" -body {
    set folder [file join $work views]
    set netlist [file join $work views_c.spice]
    close [open $netlist w]
    write_runs $folder extracted views.tcl [list c $netlist drawn $netlist spice $work]
    with_build $folder {
        set result [list [dict get [suite_views c] c]]
        lappend result [catch {suite_views {c rc}} message] $message
        file delete $netlist
        lappend result [catch {suite_views c} message] $message
    }
} -match glob -result {*/views_c.spice 1 {*lack 'rc'} 1 {the suite's extracted view 'c', */views_c.spice, is gone}}

test runner-views-missing "extracted views that were not built fail the reader" -body {
    with_build [file join $work no_views] {
        suite_views c
    }
} -returnCodes error -match glob -result {the suite's extracted views are not made: */shared/extracted/views.tcl is missing*}

cleanupTests
