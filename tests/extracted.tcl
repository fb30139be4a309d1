# The dac drawn from the committed record and extracted by sign-off, for the test files that need it

source [file join [file dirname [file normalize [info script]]] shared.tcl]

# Draws the layouts and netlists of the committed record into WORK and extracts the array once for
# each of PARASITICS ("c" or "rc"). Returns a dict of each parasitics' netlist in WORK, drawn,
# the column's drawn sizes, and spice, the folder of the schematic netlists.
proc extracted_views {work parasitics} {
    if {[string first $::root/ $work] != 0} {
        error "extracted views are built under the project, and $work is not"
    }
    set relative [string range $work [string length $::root]+1 end]
    set magic [list magic -dnull -noconsole -rcfile \
        [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]]
    set here [pwd]
    cd $::root
    try {
        exec tclsh bin/nascent-sizer netlist --out [file join $work spice]
        foreach cell {dac_unit dac_ref dac} {
            exec env LAYOUT_OUT=[file join $work layout] {*}$magic layout/$cell.tcl < /dev/null \
                > [file join $work $cell.magic.log] 2>@1
        }
        # the extractions run side by side, each with its own folders for sign-off's logs and netlist
        set runs {}
        foreach kind $parasitics {
            set config [file join $work $kind.toml]
            set channel [open $config w]
            puts $channel "include = \"signoff/dac.limits.toml\""
            puts $channel "name = \"[file tail $work]_$kind\""
            puts $channel "\n\[library\]"
            puts $channel "cells = \[\"dac_unit\", \"dac_ref\", \"dac\"\]"
            puts $channel "layout = \"$relative/layout/{cell}.gds\""
            puts $channel "schematic = \"$relative/spice/{cell}.spice\""
            puts $channel "\n\[\[cell\]\]\nname = \"dac\"\nparasitics = \"$kind\""
            close $channel
            dict set runs $kind [open |[list signoff extract $config dac --out [file join $work signoff_$kind] \
                --to [file join $work extracted_$kind] 2>@1] r]
        }
        set views {}
        set failures {}
        dict for {kind channel} $runs {
            set output [read $channel]
            if {[catch {close $channel}]} {
                lappend failures "signoff extract ($kind) failed: [string trim $output]"
            }
            dict set views $kind [file join $work extracted_$kind dac.spice]
        }
        if {[llength $failures]} {
            error [join $failures \n]
        }
        dict set views drawn [file join $work layout dac.drawn]
        dict set views spice [file join $work spice]
    } finally {
        cd $here
    }
    return $views
}

# The suite's views, which tests/all.tcl builds once, before the files that declare "# needs: extracted",
# under its build folder (NASCENT_TESTS_BUILD, default build/tests). Returns the same dict as
# extracted_views, and fails when they are not built or lack one of PARASITICS.
proc suite_views {parasitics} {
    set file [file join [suite_shared extracted] views.tcl]
    set views [suite_read $file "extracted views"]
    foreach kind [list {*}$parasitics drawn spice] {
        if {![dict exists $views $kind]} {
            error "the suite's extracted views in $file lack '$kind'"
        }
        if {![file exists [dict get $views $kind]]} {
            error "the suite's extracted view '$kind', [dict get $views $kind], is gone"
        }
    }
    return $views
}

# tclsh tests/extracted.tcl FOLDER PARASITICS ...: builds the views into FOLDER (emptied first) and
# writes their dict to FOLDER/views.tcl last, so a run that fails leaves no views.tcl
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    set ::root [file dirname [file dirname [file normalize [info script]]]]
    if {[llength $::argv] < 2} {
        puts stderr "usage: tclsh tests/extracted.tcl FOLDER c|rc ..."
        exit 2
    }
    set folder [file normalize [lindex $::argv 0]]
    file delete -force $folder
    file mkdir $folder
    if {[catch {extracted_views $folder [lrange $::argv 1 end]} views]} {
        puts stderr "tests/extracted.tcl: $views"
        exit 1
    }
    set channel [open [file join $folder views.tcl.part] w]
    puts $channel $views
    close $channel
    file rename -force [file join $folder views.tcl.part] [file join $folder views.tcl]
    puts "extracted views in $folder: [dict keys $views]"
}
