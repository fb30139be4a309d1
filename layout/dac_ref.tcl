# Reference slot of the DAC: the copy of M1 under its replica switch and cascode

source [file join [file dirname [info script]] common.tcl]

proc layout::dac_ref {sizing} {
    layout::begin dac_ref

    # clearances between device outlines, and from the devices to the IREF return
    set oxide_gap 0.8
    set track 0.6

    # devices
    set m1 [layout::device $sizing m1 M1 0 0 topc 1 botc 0 viagb 100]
    set m2 [layout::device $sizing switch M2 0 [expr {[layout::outline $m1 north] + $oxide_gap}] \
        topc 0 botc 1]
    set m2 [layout::shift $m2 [expr {[layout::stripe $m1 1] - [layout::stripe $m2 0]}] 0]
    set m4 [layout::device $sizing cascode M4 0 [expr {[layout::outline $m2 north] + $oxide_gap}] \
        topc 1 botc 0]
    set m4 [layout::shift $m4 [expr {[layout::stripe $m2 1] - [layout::stripe $m4 0]}] 0]

    # the switch and cascode rings reach VSS through the M1 ring
    set x [layout::ring $m2 east]
    layout::wire li $x [layout::ring $m1 north] $x [layout::ring $m4 south]

    # M1 gate bar
    set gate_y [dict get $m1 top]
    layout::wire m1 [layout::finger $m1 0] $gate_y [layout::finger $m1 1] $gate_y

    # M1 source straps to the VSS side of the ring
    set vss_y [layout::ring $m1 south]
    layout::wire m1 [layout::stripe $m1 0] [layout::low $m1] [layout::stripe $m1 0] $vss_y
    layout::wire m1 [layout::stripe $m1 2] [layout::low $m1] [layout::stripe $m1 2] $vss_y

    # n1, M1 drain to the switch source
    set n1_x [layout::stripe $m1 1]
    set n1_low [expr {[layout::high $m1] - 0.3}]
    set n1_high [expr {[layout::low $m2] + 0.3}]
    layout::via1 $n1_x $n1_low
    layout::via1 $n1_x $n1_high
    layout::wire m2 $n1_x $n1_low $n1_x $n1_high

    # n2, switch drain straight up into the cascode source
    set n2_x [layout::stripe $m2 1]
    layout::wire m1 $n2_x [layout::high $m2] $n2_x [layout::low $m4]

    # IREF, cascode drain round the right side down to the M1 gate
    set drain_x [layout::stripe $m4 1]
    set drain_y [expr {[layout::low $m4] + 0.3}]
    set side_x [expr {max([layout::outline $m2 east], [layout::outline $m4 east]) + $track}]
    set tap_x [layout::finger $m1 1]
    layout::via1 $drain_x $drain_y
    layout::via1 $tap_x $gate_y v h
    layout::path m2 [list $drain_x $drain_y $side_x $drain_y $side_x $gate_y $tap_x $gate_y]

    # switch and cascode gates out to the west edge
    set west [expr {[layout::outline $m1 west] + 0.3}]
    set switch_y [dict get $m2 bottom]
    layout::wire m1 $west $switch_y [layout::finger $m2 0] $switch_y
    set cascode_y [dict get $m4 top]
    layout::wire m1 $west $cascode_y [layout::finger $m4 0] $cascode_y

    # stubs to the edges for the array's buses, VCASC and VDRV through the top and IREF
    # through the bottom
    set top_y [layout::outline $m4 north]
    set bottom_y [layout::outline $m1 south]
    set vcasc_x [expr {$west + 1.2}]
    layout::via1 $vcasc_x $cascode_y v v
    layout::stub m2 $vcasc_x $cascode_y $top_y
    layout::via1 $west $switch_y v v
    layout::stub m2 $west $switch_y $top_y
    layout::stub m2 $side_x $bottom_y $gate_y

    # inner nets that the oxide bench probes
    layout::name n1 m2 $n1_x [expr {($n1_low + $n1_high) / 2.0}]
    layout::name n2 m1 $n2_x [expr {([layout::high $m2] + [layout::low $m4]) / 2.0}]

    # ports
    set inside 0.1
    layout::pin IREF m2 $side_x [expr {$bottom_y + $inside}]
    layout::pin VCASC m2 $vcasc_x [expr {$top_y - $inside}]
    layout::pin VDRV m2 $west [expr {$top_y - $inside}]
    layout::pin VSS m1 [layout::stripe $m1 0] $vss_y
}

layout::main dac_ref
