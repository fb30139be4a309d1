# Unit cell of the DAC: current source, switch pair, cascodes and switch drivers

source [file join [file dirname [info script]] common.tcl]

# the unit cell, or with NAME a unit of the array that the record sizes apart
proc layout::dac_unit {sizing {name dac_unit}} {
    layout::begin $name dac_unit

    # clearances between device outlines
    # The two cascodes stay far enough apart that their thick-oxide markers keep
    # the 0.7 um marker spacing instead of leaving a sliver between them.
    set oxide_gap 0.8
    set marker_gap 0.8
    set thin_gap 0.4
    set well_gap 1.3
    set column_gap 1.3
    set pitch 0.46

    # current source
    set m1 [layout::device $sizing m1 M1 0 0 topc 1 botc 0 viagb 100]
    set centre [layout::stripe $m1 1]

    # keep-alive pair in rows under M1, in the same thick-oxide region
    # M7 is placed over the south ring of M6 so that the two share it. This is clean only
    # because both come from the same record entry and their ring contacts coincide.
    set m6 [layout::device $sizing keepalive M6 0 0 topc 1 botc 0 viagb 100]
    set m6 [layout::shift $m6 0 [expr {[layout::outline $m1 south] - [layout::outline $m6 north]}]]
    set m7 [layout::device $sizing keepalive M7 0 0 topc 1 botc 0 viagb 100]
    set m7 [layout::shift $m7 0 [expr {[layout::ring $m6 south] - [layout::ring $m7 north]}]]

    # switches, either side of the M1 drain
    set row [expr {[layout::outline $m1 north] + $oxide_gap}]
    set m2 [layout::device $sizing switch M2 0 $row topc 0 botc 1]
    set m3 [layout::device $sizing switch M3 [layout::outline $m2 east] $row topc 0 botc 1]

    # cascodes over the switches, each source above its switch drain
    set row [expr {[layout::outline $m2 north] + $oxide_gap}]
    set m4 [layout::device $sizing cascode M4 0 $row topc 1 botc 0]
    set m5 [layout::device $sizing cascode M5 [layout::outline $m4 east] $row topc 1 botc 0]

    # spread the pairs until both clear their neighbours
    set reach [expr {[layout::stripe $m2 1] - [layout::centre $m2]}]
    set cascode_reach [expr {[layout::stripe $m4 1] - [layout::centre $m4]}]
    set offset [expr {max(([layout::across $m2] + $thin_gap) / 2.0 - $reach, \
        ([layout::across $m4] + $marker_gap) / 2.0 - 2 * $reach - $cascode_reach)}]
    set m2 [layout::shift $m2 [expr {$centre - $offset - [layout::stripe $m2 1]}] 0]
    set m3 [layout::shift $m3 [expr {$centre + $offset - [layout::stripe $m3 0]}] 0]
    set m4 [layout::shift $m4 [expr {[layout::stripe $m2 0] - [layout::stripe $m4 1]}] 0]
    set m5 [layout::shift $m5 [expr {[layout::stripe $m3 1] - [layout::stripe $m5 0]}] 0]

    # the switch and cascode rings reach VSS through the M1 ring
    foreach {switch cascode side} [list $m2 $m4 west $m3 $m5 east] {
        set x [layout::ring $switch $side]
        layout::wire li $x [layout::ring $m1 north] $x [layout::ring $cascode south]
    }

    # the keep-alive rings reach VSS through the M1 ring
    set x [layout::ring $m1 west]
    layout::wire li $x [layout::ring $m1 south] $x [layout::ring $m7 north]

    # M1 gate bar
    set bias_y [dict get $m1 top]
    layout::wire m1 [layout::finger $m1 0] $bias_y [layout::finger $m1 1] $bias_y

    # M1 source straps to the VSS side of the ring
    set vss_y [layout::ring $m1 south]
    layout::wire m1 [layout::stripe $m1 0] [layout::low $m1] [layout::stripe $m1 0] $vss_y
    layout::wire m1 [layout::stripe $m1 2] [layout::low $m1] [layout::stripe $m1 2] $vss_y

    # n1, M1 drain up to both switch sources
    set low_y [expr {[layout::high $m1] - 0.3}]
    set source_y [expr {[layout::low $m2] + 0.3}]
    layout::via1 $centre $low_y v v
    layout::via1 [layout::stripe $m2 1] $source_y
    layout::via1 [layout::stripe $m3 0] $source_y
    layout::wire m2 $centre $low_y $centre $source_y
    layout::wire m2 [layout::stripe $m2 1] $source_y [layout::stripe $m3 0] $source_y

    # n2p and n2n, switch drains straight up into the cascode sources
    foreach {switch cascode k} [list $m2 $m4 0 $m3 $m5 1] {
        set x [layout::stripe $switch $k]
        layout::wire m1 $x [layout::high $switch] $x [layout::low $cascode]
    }

    # keep-alive sources to the VSS side of their rings
    foreach {device k} [list $m6 1 $m7 0] {
        set x [layout::stripe $device $k]
        layout::wire m1 $x [layout::low $device] $x [layout::ring $device south]
    }

    # VBN down from the M1 gate bar to both keep-alive gates
    lassign [dict get $m1 gate] m1_left
    lassign [dict get $m6 gate] keep_left - keep_right
    set vbn_x [expr {(max($m1_left, $keep_left) + min($m1_left + [dict get $m1 l], $keep_right)) / 2.0}]
    layout::via1 $vbn_x $bias_y h v
    foreach device [list $m6 $m7] {
        layout::via1 $vbn_x [dict get $device top] h v
    }
    layout::wire m2 $vbn_x $bias_y $vbn_x [dict get $m7 top]

    # n2p and n2n down over the M1 source stripes to the keep-alive drains
    set tap_y [expr {([layout::outline $m2 north] + [layout::outline $m4 south]) / 2.0}]
    foreach {switch k strap device drain} [list $m2 0 0 $m6 0 $m3 1 2 $m7 1] {
        set x [layout::stripe $switch $k]
        set down_x [layout::stripe $m1 $strap]
        set drain_x [layout::stripe $device $drain]
        set drain_y [layout::middle $device]
        layout::via1 $x $tap_y
        layout::via1 $drain_x $drain_y
        layout::path m2 [list $x $tap_y $down_x $tap_y $down_x $drain_y $drain_x $drain_y]
    }

    # VCASC bar across both cascode gates
    set cascode_y [dict get $m4 top]
    layout::wire m1 [layout::finger $m4 0] $cascode_y [layout::finger $m5 0] $cascode_y

    # outputs straight up to the top edge
    set output_y [expr {[layout::low $m4] + 0.3}]
    set outp_x [layout::stripe $m4 0]
    set outn_x [layout::stripe $m5 1]
    layout::via1 $outp_x $output_y v v
    layout::via1 $outn_x $output_y v v

    # driver column, east of the analog devices, leaving room for the gp and gn drops
    # The keep-alive rows only meet the lowest driver row corner to corner, so the
    # thin-oxide gap is enough where they reach past M1.
    set logic_x [expr {max([layout::outline $m1 east] + $column_gap, [layout::outline $m6 east] + $thin_gap)}]
    set rows {}
    set n_north ""
    set p_north [expr {-$well_gap}]
    foreach {role_n role_p name} {buf_n buf_p MB1 buf_n buf_p MB2 drv_n drv_p MD1 drv_n drv_p MD2} {
        set y [expr {$n_north eq "" ? 0 : $n_north + $thin_gap}]
        set n [layout::device $sizing $role_n ${name}N $logic_x $y topc 1 botc 0 viagl 100]
        set p [layout::device $sizing $role_p ${name}P [expr {[layout::outline $n east] + $thin_gap}] $y \
            topc 1 botc 0 viagr 100]
        set p [layout::shift $p 0 [expr {[dict get $n top] - [dict get $p top]}]]
        if {[layout::outline $p south] < $p_north + $well_gap} {
            set lift [expr {$p_north + $well_gap - [layout::outline $p south]}]
            set n [layout::shift $n 0 $lift]
            set p [layout::shift $p 0 $lift]
        }
        set n_north [layout::outline $n north]
        set p_north [layout::outline $p north]
        dict set rows $name [dict create n $n p $p]
    }

    # inverters: gate bar on top, drain bar below it, sources to the rails
    dict for {name row} $rows {
        set n [dict get $row n]
        set p [dict get $row p]
        set gate_y [dict get $n top]
        layout::wire m1 [layout::finger $n 0] $gate_y [layout::finger $p 0] $gate_y
        set drain_y [expr {([layout::low $n] + [layout::high $p]) / 2.0}]
        layout::wire m1 [layout::stripe $n 1] $drain_y [layout::stripe $p 0] $drain_y
        layout::wire m1 [layout::ring $n west] [layout::middle $n] [layout::stripe $n 0] [layout::middle $n]
        layout::wire m1 [layout::stripe $p 1] [layout::middle $p] [layout::ring $p east] [layout::middle $p]
        dict set rows $name gate $gate_y
        dict set rows $name drain $drain_y
    }

    # VSS rail up the nfet rings, fed from the M1 ring
    set first [dict get $rows MB1 n]
    set last [dict get $rows MD2 n]
    set rail_x [layout::ring $first west]
    layout::wire m1 [layout::stripe $m1 0] $vss_y $rail_x $vss_y
    layout::wire m1 $rail_x $vss_y $rail_x [layout::ring $last north]

    # supply rails up the pfet rings, VDDL for the buffers and VDRV for the drivers
    set supply_x [layout::ring [dict get $rows MB1 p] east]
    set vddl [list [layout::middle [dict get $rows MB1 p]] [layout::middle [dict get $rows MB2 p]]]
    set vdrv [list [layout::middle [dict get $rows MD1 p]] [layout::middle [dict get $rows MD2 p]]]
    layout::wire m1 $supply_x [lindex $vddl 0] $supply_x [lindex $vddl 1]
    layout::wire m1 $supply_x [lindex $vdrv 0] $supply_x [lindex $vdrv 1]

    # db and dd tracks between the inverters
    set track [expr {([layout::stripe $first 1] + [layout::stripe [dict get $rows MB1 p] 0]) / 2.0 - $pitch}]
    set db_x [expr {$track + $pitch}]
    set dd_x [expr {$track + 2 * $pitch}]
    foreach {x from to} [list $db_x MB1 {MB2 MD1} $dd_x MB2 MD2] {
        set start [dict get $rows $from drain]
        layout::via1 $x $start h v
        set end $start
        foreach row $to {
            set end [dict get $rows $row gate]
            layout::via1 $x $end h v
        }
        layout::wire m2 $x $start $x $end
    }

    # gp and gn, west to the switch gates
    set gp_y [expr {[layout::outline $m1 north] + 0.35}]
    set gn_y [dict get $m3 bottom]
    set gn_x [expr {[layout::outline $m1 east] + 0.25}]
    set gp_x [expr {$gn_x + $pitch}]
    foreach {row x y} [list MD1 $gp_x $gp_y MD2 $gn_x $gn_y] {
        set start [dict get $rows $row drain]
        layout::via1 $track $start h h
        layout::via1 $x $y v v
        layout::path m2 [list $track $start $x $start $x $y]
    }
    layout::wire m1 $gp_x $gp_y [layout::finger $m2 0] $gp_y
    layout::wire m1 [layout::finger $m2 0] $gp_y [layout::finger $m2 0] [dict get $m2 bottom]
    layout::wire m1 $gn_x $gn_y [layout::finger $m3 0] $gn_y

    # Stubs to the edges, where the array's buses run: OUTP, OUTN, VCASC and VDRV leave
    # through the top, and D, VBN, VDDL and VSS through the bottom.
    set top_y [expr {max([layout::outline $m4 north], [layout::outline [dict get $rows MD2 p] north])}]
    set bottom_y [layout::outline $m7 south]
    layout::stub m2 $outp_x $output_y $top_y
    layout::stub m2 $outn_x $output_y $top_y

    set vcasc_x [expr {([layout::finger $m4 0] + [layout::finger $m5 0]) / 2.0}]
    layout::via1 $vcasc_x $cascode_y v v
    layout::stub m2 $vcasc_x $cascode_y $top_y

    layout::via1 $supply_x [lindex $vdrv 1] v v
    layout::stub m2 $supply_x [lindex $vdrv 1] $top_y

    set d_x [layout::finger $first 0]
    set d_y [dict get $rows MB1 gate]
    layout::via1 $d_x $d_y h v
    layout::stub m2 $d_x $bottom_y $d_y

    layout::stub m2 $vbn_x $bottom_y [dict get $m7 top]

    layout::via1 $supply_x [lindex $vddl 0] v v
    layout::stub m2 $supply_x $bottom_y [lindex $vddl 0]

    layout::stub m1 $rail_x $bottom_y $vss_y

    # inner nets that the oxide bench probes
    layout::name n1 m2 $centre [expr {($low_y + $source_y) / 2.0}]
    layout::name n2p m1 [layout::stripe $m2 0] [expr {([layout::high $m2] + [layout::low $m4]) / 2.0}]
    layout::name n2n m1 [layout::stripe $m3 1] [expr {([layout::high $m3] + [layout::low $m5]) / 2.0}]
    layout::name gp m1 [expr {($gp_x + [layout::finger $m2 0]) / 2.0}] $gp_y
    layout::name gn m1 [expr {($gn_x + [layout::finger $m3 0]) / 2.0}] $gn_y

    # ports, at the stub ends
    set inside 0.1
    layout::pin OUTP m2 $outp_x [expr {$top_y - $inside}]
    layout::pin OUTN m2 $outn_x [expr {$top_y - $inside}]
    layout::pin VCASC m2 $vcasc_x [expr {$top_y - $inside}]
    layout::pin VDRV m2 $supply_x [expr {$top_y - $inside}]
    layout::pin D m2 $d_x [expr {$bottom_y + $inside}]
    layout::pin VBN m2 $vbn_x [expr {$bottom_y + $inside}]
    layout::pin VDDL m2 $supply_x [expr {$bottom_y + $inside}]
    layout::pin VSS m1 $rail_x [expr {$bottom_y + $inside}]
}

layout::main dac_unit
