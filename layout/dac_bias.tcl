# Bias cell of the DAC, with the VCASC and VDRV generators and the decoupling of the bias lines

source [file join [file dirname [info script]] common.tcl]

namespace eval bias {}

# The resistor generator takes other parameters than layout::device passes, so it is drawn here.
# The body is turned to run along x, and the result gives the centres of both heads.
proc bias::resistor {sizing role name x y} {
    set fields [record::device $sizing $role]
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__[dict get $fields kind] $name \
        w [dict get $fields w] l [dict get $fields l] nx [dict get $fields nf] guard 1
    select cell $name
    rotate 90
    layout::place $name [layout::ongrid $x] [layout::ongrid $y]

    select cell $name
    set outline [box values]
    select clear
    lassign $outline x1 y1 x2 y2
    set middle [expr {($x1 + $x2) / 2.0}]
    set result [dict create name $name outline $outline ring [layout::extent li $outline]]
    foreach side {west east} area [list [list $x1 $y1 $middle $y2] [list $middle $y1 $x2 $y2]] {
        lassign [layout::extent m1 $area] hx1 hy1 hx2 hy2
        dict set result $side [list [expr {($hx1 + $hx2) / 2.0}] [expr {($hy1 + $hy2) / 2.0}]]
    }
    return $result
}

# moves a resistor drawn by bias::resistor
proc bias::move {resistor dx dy} {
    set dx [layout::ongrid $dx]
    set dy [layout::ongrid $dy]
    set name [dict get $resistor name]
    lassign [dict get $resistor outline] x1 y1
    layout::place $name [layout::ongrid [expr {$x1 + $dx}]] [layout::ongrid [expr {$y1 + $dy}]]
    foreach key {outline ring west east} {
        set shift [lrange [list $dx $dy $dx $dy] 0 [llength [dict get $resistor $key]]-1]
        dict set resistor $key [lmap value [dict get $resistor $key] offset $shift {expr {$value + $offset}}]
    }
    return $resistor
}

proc layout::dac_bias {sizing} {
    layout::begin dac_bias

    # clearances between device outlines, and from the devices to the cell edge
    set margin 1.0
    set oxide_gap 0.8
    set thin_gap 0.4
    set device_gap 0.4
    set well_gap 1.3
    set resistor_gap 0.4

    # thin IREF and VDRV capacitors
    set mc4 [layout::device $sizing vbn_cap MC4 $margin $margin topc 1 botc 0 viagb 100]
    set mc3 [layout::device $sizing vdrv_cap MC3 [expr {[layout::outline $mc4 east] + $thin_gap}] $margin \
        topc 1 botc 0 viagb 100]

    # VCASC capacitor over the IREF one
    set mc2 [layout::device $sizing vcasc_cap MC2 $margin [expr {[layout::outline $mc4 north] + $oxide_gap}] \
        topc 1 botc 0 viagb 100]

    # nfet row over MC3
    # MN1 has its gate contact below and its source strap on the west ring, which leaves the
    # drain free to run straight up to the pfet gates.
    set row [expr {[layout::outline $mc3 north] + $oxide_gap}]
    set mn1 [layout::device $sizing bias_n MN1 [expr {[layout::outline $mc2 east] + $device_gap}] $row \
        topc 0 botc 1 viagl 100]
    set mc1 [layout::device $sizing vcasc_n MC1 [expr {[layout::outline $mn1 east] + $device_gap}] $row \
        topc 1 botc 0 viagb 100]
    set mg2 [layout::device $sizing vdrv_level MG2 [expr {[layout::outline $mc1 east] + $device_gap}] $row \
        topc 1 botc 0 viagb 100]

    # pfets over MN1 and MC1, sharing ring sides
    set row [expr {max([layout::outline $mn1 north], [layout::outline $mc1 north]) + $well_gap}]
    set pfets {}
    set x [layout::outline $mn1 west]
    foreach name {MP1 MP2 MP3} {
        set device [layout::device $sizing bias_p $name $x $row topc 0 botc 1]
        if {[llength $pfets] > 0} {
            set device [layout::shift $device \
                [expr {[layout::ring [lindex $pfets end] east] - [layout::ring $device west]}] 0]
        }
        lappend pfets $device
        set x [layout::outline $device east]
    }
    lassign $pfets mp1 mp2 mp3

    # vgate and VDRV followers
    set mg1 [layout::device $sizing vdrv_follow MG1 [expr {[layout::outline $mp3 east] + $well_gap}] $row \
        topc 0 botc 1]
    set mf1 [layout::device $sizing vdrv_follow MF1 [expr {[layout::outline $mg1 east] + $device_gap}] $row \
        topc 0 botc 1]

    # vlevel lands at the west end of the MG2 gate, and VDRV runs in one m2 column east of it
    # from the MC3 gates to the top edge.
    set level_x [expr {[lindex [dict get $mg2 gate] 0] + 0.3}]
    set level_y [dict get $mg2 top]
    set vdrv_x [layout::ongrid [expr {$level_x + 1.6}]]

    # load resistor along the top, its east head on the VDRV column
    set top [expr {max([layout::outline $mc2 north], [layout::outline $mp1 north], [layout::outline $mf1 north])}]
    set rl1 [bias::resistor $sizing vdrv_load RL1 0 [expr {$top + $resistor_gap}]]
    set rl1 [bias::move $rl1 [expr {$vdrv_x - [lindex [dict get $rl1 east] 0]}] 0]

    # cell edges
    set east 0
    foreach device [list $mc3 $mg2 $mf1 $rl1] {
        set east [expr {max($east, [layout::outline $device east])}]
    }
    set east [layout::ongrid [expr {$east + $margin}]]
    set north [layout::ongrid [expr {[layout::outline $rl1 north] + $margin}]]

    # capacitor sources and drains to their rings
    foreach device [list $mc4 $mc3 $mc2] {
        set ring_y [layout::ring $device south]
        for {set k 0} {$k <= [dict get $device nf]} {incr k} {
            set x [layout::stripe $device $k]
            layout::wire m1 $x [layout::low $device] $x $ring_y
        }
    }

    # VSS rings joined
    # The substrate would join the rings in extraction anyway, so every ring is wired to the
    # MC4 and MC3 rings to keep LVS from hiding an open.
    set vss_y [layout::ring $mc4 south]
    layout::wire m1 [layout::ring $mc4 east] $vss_y [layout::ring $mc3 west] $vss_y
    foreach x [list [layout::ring $mc4 west] [layout::ring $mc4 east]] {
        layout::wire li $x [layout::ring $mc4 north] $x [layout::ring $mc2 south]
    }
    foreach device [list $mn1 $mc1 $mg2] {
        set x [layout::ring $device west]
        layout::wire li $x [layout::ring $mc3 north] $x [layout::ring $device south]
    }
    foreach device [list $mg1 $mf1] {
        set x [layout::ring $device west]
        layout::wire li $x [layout::ring $mc1 north] $x [layout::ring $device south]
    }
    set x [layout::ring $rl1 west]
    layout::wire li $x [layout::ring $mc2 north] $x [layout::ring $rl1 south]

    # resistor's VSS end to its ring
    lassign [dict get $rl1 west] head_x head_y
    layout::wire li [layout::ring $rl1 west] $head_y $head_x $head_y

    # nfet sources to VSS
    layout::wire m1 [layout::ring $mn1 west] [layout::middle $mn1] [layout::stripe $mn1 0] [layout::middle $mn1]
    foreach device [list $mc1 $mg2] {
        set x [layout::stripe $device 1]
        layout::wire m1 $x [layout::low $device] $x [layout::ring $device south]
    }

    # capacitor gate bars
    foreach device [list $mc4 $mc3 $mc2] {
        set y [dict get $device top]
        set last [expr {[dict get $device nf] - 1}]
        layout::wire m1 [layout::finger $device 0] $y [layout::finger $device $last] $y
    }

    # AVDD along the pfet north rings to the MF1 drain
    # The rings carry no contacts to m1, because those of two pfets sharing a ring side
    # would end too close together at the corner. Each ring takes AVDD from its source on li.
    set avdd_y [layout::ring $mp1 north]
    foreach device $pfets {
        set x [layout::stripe $device 0]
        layout::wire m1 $x [layout::high $device] $x $avdd_y
        layout::wire li [layout::ring $device west] [layout::middle $device] $x [layout::middle $device]
    }
    set x [layout::stripe $mf1 0]
    layout::wire m1 [layout::ring $mp1 west] $avdd_y $x $avdd_y
    layout::wire m1 $x [layout::high $mf1] $x $avdd_y

    # pbias gate bar, MP1 diode and MN1 drain
    set pbias_y [dict get $mp1 bottom]
    layout::wire m1 [layout::finger $mp1 0] $pbias_y [layout::finger $mp3 0] $pbias_y
    set x [layout::stripe $mp1 1]
    layout::wire m1 $x [layout::low $mp1] $x $pbias_y
    set x [layout::stripe $mn1 1]
    layout::wire m1 $x [layout::high $mn1] $x $pbias_y

    # vgate gate bar, MG1 diode and MP3 drain
    set vgate_y [dict get $mg1 bottom]
    set x [layout::stripe $mg1 0]
    layout::wire m1 $x $vgate_y [layout::finger $mf1 0] $vgate_y
    layout::wire m1 $x [layout::low $mg1] $x $vgate_y
    set y [expr {[layout::high $mp3] - 0.3}]
    layout::via1 [layout::stripe $mp3 1] $y
    layout::via1 [layout::stripe $mg1 0] $y
    layout::wire m2 [layout::stripe $mp3 1] $y [layout::stripe $mg1 0] $y

    # MC1 and MG2 diodes
    foreach device [list $mc1 $mg2] {
        set x [layout::stripe $device 0]
        set y [dict get $device top]
        layout::path m1 [list $x [layout::high $device] $x $y [layout::finger $device 0] $y]
    }

    # vlevel, MG1 source down to MG2
    set y [expr {[layout::low $mg1] + 0.3}]
    layout::via1 [layout::stripe $mg1 1] $y
    layout::via1 $level_x $level_y
    layout::path m2 [list [layout::stripe $mg1 1] $y [layout::stripe $mg1 1] $level_y $level_x $level_y]

    # VCASC from the MC2 gates to the MP2 drain and the MC1 diode
    set vcasc_x [layout::ongrid [expr {[lindex [dict get $mc2 gate] 2] - 1.5}]]
    set vcasc_y [dict get $mc2 top]
    set drain_x [layout::stripe $mp2 1]
    set diode_x [layout::stripe $mc1 0]
    set diode_y [layout::middle $mc1]
    layout::via1 $vcasc_x $vcasc_y
    layout::via1 $drain_x [layout::middle $mp2]
    layout::via1 $diode_x $diode_y
    layout::path m2 [list $vcasc_x $vcasc_y $drain_x $vcasc_y $drain_x $diode_y $diode_x $diode_y]

    # IREF from the MC4 gates to the MN1 gate
    set iref_x [layout::ongrid [expr {$vcasc_x - 1.5}]]
    set iref_y [dict get $mn1 bottom]
    set gate_x [expr {[lindex [dict get $mn1 gate] 0] + 0.3}]
    layout::via1 $iref_x [dict get $mc4 top]
    layout::via1 $gate_x $iref_y
    layout::wire m2 $iref_x $iref_y $gate_x $iref_y

    # MF1 source, MC3 gates and resistor onto the VDRV column
    set y [expr {[layout::high $mf1] - 0.3}]
    layout::via1 [layout::stripe $mf1 1] $y
    layout::wire m2 [layout::stripe $mf1 1] $y $vdrv_x $y
    layout::via1 $vdrv_x [dict get $mc3 top]
    layout::via1 $vdrv_x [lindex [dict get $rl1 east] 1] h h

    # Stubs to the edges, where the array's buses run. VCASC, VDRV and AVDD leave through
    # the top, IREF and VSS through the bottom.
    set avdd_x [layout::ongrid [expr {[layout::outline $mg1 west] - 0.6}]]
    set vss_x [layout::ongrid [expr {$iref_x - 2.0}]]
    layout::via1 $avdd_x $avdd_y
    layout::via1 $vss_x $vss_y
    layout::stub m2 $vcasc_x $vcasc_y $north
    layout::stub m2 $vdrv_x [dict get $mc3 top] $north
    layout::stub m2 $avdd_x $avdd_y $north
    layout::stub m2 $iref_x 0 $iref_y
    layout::stub m2 $vss_x 0 $vss_y

    # ports, at the stub ends
    set inside 0.1
    layout::pin VCASC m2 $vcasc_x [expr {$north - $inside}]
    layout::pin VDRV m2 $vdrv_x [expr {$north - $inside}]
    layout::pin AVDD m2 $avdd_x [expr {$north - $inside}]
    layout::pin IREF m2 $iref_x $inside
    layout::pin VSS m2 $vss_x $inside

    # Outline with the margins. Magic's own bounding box ignores FIXED_BBOX, which only
    # gives the GDS boundary, so the outline is painted on the comment layer as well.
    box values 0 0 ${east}um ${north}um
    paint comment
    units internal
    property FIXED_BBOX [box values]
    units microns
}

layout::main dac_bias
