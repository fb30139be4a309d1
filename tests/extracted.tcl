# The dac drawn from the committed record and extracted by sign-off, for the test files that need it

# Draws the layouts and netlists of the committed record into WORK and extracts the array once for
# each of PARASITICS ("c" or "rc"). Returns a dict of each parasitics' netlist copy in WORK, and
# drawn, the column's drawn sizes.
proc extracted_views {work parasitics} {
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
        set views {}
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
            exec signoff extract $config dac 2>@1
            set copy [file join $work dac_$kind.spice]
            file copy -force [file join build extracted dac.spice] $copy
            dict set views $kind $copy
        }
        dict set views drawn [file join $work layout dac.drawn]
    } finally {
        cd $here
    }
    return $views
}
