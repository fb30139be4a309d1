# The committed record's schematic and the runs on it that several test files read, made once for the
# suite by tests/all.tcl before the files that declare "# needs: schematic":
#   oxide      nascent-sizer oxide at every corner (its exit code, its output and its folder of logs)
#   settle_tt  benches/settle.sp at tt (its folder, whose run.log the settle reader takes)
#   rout_tt    benches/rout.sp at tt (its folder)
# Each run is made fresh in every suite. A run that fails is recorded with its message, and only
# the tests that read it fail.

source [file join [file dirname [file normalize [info script]]] shared.tcl]

# ITEM of the suite's schematic runs: spice (the netlist folder), oxide (a dict of code, output and
# work), settle_tt or rout_tt (the run's folder). A run that failed raises its message here.
proc suite_schematic {item} {
    set file [file join [suite_shared schematic] runs.tcl]
    set runs [suite_read $file "schematic runs"]
    if {![dict exists $runs $item]} {
        error "the suite's schematic runs in $file lack '$item'"
    }
    lassign [dict get $runs $item] state value
    if {$state ne "ok"} {
        error "the suite's run $item failed: $value"
    }
    return $value
}

# tclsh tests/schematic.tcl FOLDER: makes the runs into FOLDER (emptied first) and writes their
# dict to FOLDER/runs.tcl last, so a preparation that stops early leaves no runs.tcl
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    set ::root [file dirname [file dirname [file normalize [info script]]]]
    if {[llength $::argv] != 1} {
        puts stderr "usage: tclsh tests/schematic.tcl FOLDER"
        exit 2
    }
    source [file join $::root lib dac handcalc.tcl]
    source [file join $::root lib dac netlist.tcl]
    source [file join $::root tests command.tcl]
    set folder [file normalize [lindex $::argv 0]]
    set limits [file join $::root signoff dac.limits.toml]
    file delete -force $folder
    file mkdir $folder
    set spicedir [file join $folder spice]
    if {[catch {netlist::write [file join $::root design sizing.tcl] $spicedir} message]} {
        puts stderr "tests/schematic.tcl: the netlist of the committed record: $message"
        exit 1
    }
    set runs [dict create spice [list ok $spicedir]]

    # the command at every corner, two at a time as the oxide tests ran it; a design that fails
    # exits 1, which is a result and not a failed run
    set work [file join $folder oxide]
    lassign [run_command oxide --spice $spicedir --work $work --jobs 2] code output
    puts $output
    dict set runs oxide [list ok [dict create code $code output $output work $work]]

    foreach {item bench} {settle_tt settle.sp rout_tt rout.sp} {
        set dir [file join $folder $item]
        if {[catch {handcalc::bench [file join $::root benches $bench] [spice::corner $limits tt] $spicedir $dir} message]} {
            dict set runs $item [list failed $message]
            puts "$item failed: $message"
        } else {
            dict set runs $item [list ok $dir]
        }
    }

    set channel [open [file join $folder runs.tcl.part] w]
    puts $channel $runs
    close $channel
    file rename -force [file join $folder runs.tcl.part] [file join $folder runs.tcl]
    puts "schematic runs in $folder: [dict keys $runs]"
}
