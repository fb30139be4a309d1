# The suite's shared runs, which tests/all.tcl makes once before the files that need them

# the folder of the shared run NAME, under the suite's build folder (NASCENT_TESTS_BUILD, which the
# runner sets; default build/tests)
proc suite_shared {name} {
    set build [file join $::root build tests]
    if {[info exists ::env(NASCENT_TESTS_BUILD)]} {
        set build $::env(NASCENT_TESTS_BUILD)
    }
    file join $build shared $name
}

# the dict that a preparation wrote last to FILE; WHAT names the runs in the error when it is missing
proc suite_read {file what} {
    if {![file exists $file]} {
        error "the suite's $what are not made: $file is missing (tests/all.tcl makes them before the\
            files that need them)"
    }
    set channel [open $file r]
    set runs [read $channel]
    close $channel
    return $runs
}
