# The oxide check: worst pick and limit on plain figures, the bench on the schematic, and review case R2
# needs: schematic

source [file join $::root lib dac oxide.tcl]
source [file join $::root lib dac netlist.tcl]
source [file join $::root tests schematic.tcl]

set limits [file join $::root signoff dac.limits.toml]
set cases [file join $::root tests cases]
source [file join $::root tests command.tcl]
set work [makeDirectory oxide_work]
set spicedir [file join $work spice]
netlist::write [file join $::root design sizing.tcl] $spicedir

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc write_text {path text} {
    set channel [open $path.tmp w]
    puts -nonewline $channel $text
    close $channel
    file rename -force $path.tmp $path
}

# Every figure of the bench at 1.5 V, with PAIRS changed, and vmax_v and vmax_ANALYSIS at the largest.
proc figures_with {pairs analysis} {
    set figures {}
    foreach name [oxide::names] {
        dict set figures $name 1.5
    }
    set peak 1.5
    dict for {name value} $pairs {
        dict set figures $name $value
        set peak [expr {max($peak, $value)}]
    }
    dict set figures vmax_v $peak
    dict set figures vmax_$analysis $peak
    return $figures
}

proc reversed {figures} {
    set result {}
    foreach name [lreverse [dict keys $figures]] {
        dict set result $name [dict get $figures $name]
    }
    return $result
}

proc summary {worst} {
    list [dict get $worst switch] [dict get $worst pair] [dict get $worst analysis] [dict get $worst value]
}

# table rows of the command's report: corner, switch, pair
proc table_rows {output} {
    regexp -all -inline -line {^(\w+)\s+(X\w+\.M[23])\s+(V[GDS][SDB])\s} $output
}

test oxide-judge-limit "a peak just past the limit fails, one at the limit or just below passes" -body {
    set limit [oxide::limit $limits]
    set rows {}
    foreach {corner value} [list ff_hot [expr {$limit + 0.0001}] ff_cold $limit tt [expr {$limit - 0.0001}]] {
        lappend rows [dict create corner $corner switch xu1_m3 pair vgb analysis up value $value]
    }
    set failures [oxide::judge $rows $limit]
    list [llength $failures] [string match "ff_hot: XU1.M3 VGB peaks at * V (step 0 -> 15), above the switch_oxide limit of $limit V" [lindex $failures 0]]
} -result {1 1}

test oxide-worst-either-order "the larger of two unequal pairs is the worst, whichever comes first" -body {
    set first [oxide::worst [figures_with {xu1_m2_vgs 1.62 xu2_m3_vdb 1.71} one_down]]
    set second [oxide::worst [figures_with {xu1_m2_vgs 1.71 xu2_m3_vdb 1.62} up]]
    set backwards [oxide::worst [reversed [figures_with {xu1_m2_vgs 1.62 xu2_m3_vdb 1.71} one_down]]]
    list [summary $first] [summary $second] [summary $backwards]
} -result {{xu2_m3 vdb one_down 1.71} {xu1_m2 vgs up 1.71} {xu2_m3 vdb one_down 1.71}}

test oxide-worst-inconsistent "a vmax_v that is not the largest figure is refused" -body {
    set figures [figures_with {xref_m2_vgb 1.71} dc]
    dict set figures vmax_v 1.70
    oxide::worst $figures
} -returnCodes error -result {vmax_v = 1.70, but the largest pair is 1.71 and the largest analysis 1.71}

test oxide-garbled-line "a figure line that runs into the next one fails" -body {
    oxide::figures [split [read_text [file join $cases oxide_garbled.txt]] \n]
} -returnCodes error -match glob -result {garbled figure line 'xu7_m3_vds = 6.29*xu7_m3_vdb = *'}

test oxide-not-a-number "a figure of nan fails" -body {
    oxide::figures {{vmax_dc = 1.5} {vmax_v = nan}}
} -returnCodes error -result {garbled figure line 'vmax_v = nan'}

test oxide-no-vmax "an output without vmax_v fails" -body {
    oxide::worst [oxide::figures [split [read_text [file join $cases oxide_no_vmax.txt]] \n]]
} -returnCodes error -result {the bench printed no vmax_v}

test oxide-limit-missing "a limits file without the switch_oxide row fails" -body {
    run_command oxide --limits [file join $cases oxide_limits_without_row.toml] --spice $spicedir --work [file join $work no_row]
} -match glob -result {1 {nascent-sizer: limits file * has 0 rows named switch_oxide, not one}}

test oxide-unknown-corner "an unknown corner fails before any run" -body {
    run_command oxide --corner tt --corner hot --spice $spicedir --work [file join $work unknown]
} -match glob -result {1 {nascent-sizer: limits file * has no corner 'hot'}}

test oxide-missing-netlist "a netlist that is not there, or holds no dac, fails" -body {
    list [run_command oxide --netlist [file join $work nowhere.spice] --work [file join $work nowhere]] \
        [run_command oxide --netlist [file join $spicedir dac_unit.spice] --work [file join $work unit_only]]
} -match glob -result {{1 {nascent-sizer: netlist */nowhere.spice cannot be read}} {1 {nascent-sizer: netlist */dac_unit.spice holds no subckt dac}}}

# the bench with its DC sweep alone, and the replica switch's drain probed under a name the dac lacks
test oxide-missing-node "a probe of a node that does not exist fails the run" -body {
    set text [read_text [file join $::root benches oxide.sp]]
    foreach original {"foreach analysis dc up down one_up one_down" "v(xdut.xref.n2)"} {
        if {[string first $original $text] < 0} {
            error "the bench no longer holds '$original'"
        }
    }
    set variant [file join $work missing_node.sp]
    write_text $variant [string map {"foreach analysis dc up down one_up one_down" "foreach analysis dc"
        "v(xdut.xref.n2)" "v(xdut.xref.drain)"} $text]
    oxide::check $limits tt [oxide::cells $spicedir ""] [file join $work missing_node] 1 $variant
} -returnCodes error -match glob -result {ngspice for tt: reported *xref.drain*}

# the command at every corner, two at a time, run once for the suite (tests/schematic.tcl)
test oxide-committed "the committed design passes with a worst pair at every corner" -body {
    set run [suite_schematic oxide]
    set code [dict get $run code]
    set output [dict get $run output]
    set rows [table_rows $output]
    foreach line [split $output \n] {
        if {[regexp {^(={3,}|Corner|\w+ +X)} $line]} {
            puts "    $line"
        }
    }
    list $code [lmap {line corner switch pair} $rows {set corner}] [string match "*oxide: passed*" $output]
} -result [list 0 [lmap corner [spice::corners $limits] {dict get $corner name}] 1]

# The bench's signed DC figures at code 0 against an operating point of the same circuit with every
# input tied low, in a second run. A node or sign swapped in the bench shows up here.
test oxide-dc-against-op "the bench's DC figures at code 0 equal a separate operating point within 1 mV" -body {
    set log [file join [dict get [suite_schematic oxide] work] tt ngspice.log]
    set bench [oxide::figures [split [read_text $log] \n]]
    set point [handcalc::bench [file join $cases oxide_op_code0.sp] [spice::corner $limits tt] $spicedir \
        [file join $work op_code0]]
    set result {}
    foreach name {xu1_m2_vgs xu1_m2_vds xu1_m2_vdb xu1_m3_vgd xref_m2_vgs} {
        set difference [expr {[dict get $bench dc_code0_$name] - [dict get $point op_$name]}]
        puts [format "    %-12s bench %9.6f V, operating point %9.6f V" $name [dict get $bench dc_code0_$name] [dict get $point op_$name]]
        lappend result [expr {abs($difference) < 1e-3}]
    }
    return $result
} -result {1 1 1 1 1}

# Review case R2: the switch drivers on VDDL, patched into a scratch copy of the project.
test oxide-r2-drivers-on-vddl "drivers on VDDL are reported above the limit at ff_hot and ff_cold" -body {
    set scratch [file join $work r2]
    file delete -force $scratch
    file mkdir $scratch [file join $scratch signoff]
    foreach folder {bin lib design benches} {
        file copy [file join $::root $folder] $scratch
    }
    file copy $limits [file join $scratch signoff]
    exec patch -s -d $scratch -p1 -i [file join $cases r2_drivers_on_vddl.patch]
    exec tclsh [file join $scratch bin nascent-sizer] netlist
    set code [catch {exec tclsh [file join $scratch bin nascent-sizer] oxide --corner ff_hot --corner ff_cold 2>@1} output]
    set result [list $code]
    foreach corner {ff_hot ff_cold} {
        set figures [oxide::figures [split [read_text [file join $scratch build oxide $corner ngspice.log]] \n]]
        puts [format "    %-7s %s" $corner [join [lmap analysis [dict keys $oxide::analyses] {
            format "%s %.4f V" $analysis [dict get $figures vmax_$analysis]}] ", "]]
        lappend result [regexp -line "^oxide: $corner: X\\S+ V\[GDS\]\[SDB\] peaks at \\S+ V .*, above the switch_oxide limit" $output]
    }
    foreach line [split $output \n] {
        if {[regexp {peaks at} $line]} {
            puts "    $line"
        }
    }
    return $result
} -result {1 1 1}

cleanupTests
