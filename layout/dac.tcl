# The DAC: 15 unit cells about the reference slot, dummies, buses, bias and guard ring

source [file join [file dirname [info script]] common.tcl]

set layout::library 1
foreach part {dac_unit dac_ref dac_bias} {
    source [file join [file dirname [info script]] $part.tcl]
}
unset layout::library

# width (um) of a bus that carries CURRENT_UA at UA_PER_UM, up to the grid
proc layout::bus_width {current_ua ua_per_um} {
    variable grid
    expr {ceil($current_ua / $ua_per_um / $grid - 1e-6) * $grid}
}

# Slots from west to east. The even cells run west of the reference and the odd cells
# east of it, so each pair k, k+1 straddles the centre.
proc layout::column_order {} {
    set order {XDUMMYA}
    for {set k 14} {$k >= 2} {incr k -2} {
        lappend order XU$k
    }
    lappend order XREF
    for {set k 1} {$k <= 15} {incr k 2} {
        lappend order XU$k
    }
    lappend order XDUMMYB
}

# places a drawn cell as INSTANCE with its lower-left corner at X Y
proc layout::put {cell instance x y} {
    box values [ongrid $x]um [ongrid $y]um [ongrid $x]um [ongrid $y]um
    getcell $cell
    identify $instance
    if {[lsearch -exact [cellname list childinst $::layout::cell] $instance] < 0} {
        error "$cell could not be placed as $instance"
    }
    place $instance $x $y
}

# a port of a placed cell, in the top cell's um: {LAYER X Y}
proc layout::terminal {cell origin name {table pins}} {
    variable $table
    variable frames
    lassign [dict get [set $table] $cell $name] layer x y
    lassign [dict get $frames $cell] x0 y0
    lassign $origin ox oy
    list $layer [ongrid [expr {$ox + $x - $x0}]] [ongrid [expr {$oy + $y - $y0}]]
}

# horizontal bus on LAYER between X1 and X2, centred at Y
proc layout::track {layer x1 x2 y size} {
    rect $layer $x1 [expr {$y - $size / 2.0}] $x2 [expr {$y + $size / 2.0}]
}

# p+ tap ring on li and met1, its outer edge on the box X1 Y1 X2 Y2
proc layout::tap_ring {x1 y1 x2 y2 size} {
    foreach side {south north west east} {
        switch $side {
            south {set box [list $x1 $y1 $x2 [expr {$y1 + $size}]]}
            north {set box [list $x1 [expr {$y2 - $size}] $x2 $y2]}
            west  {set box [list $x1 $y1 [expr {$x1 + $size}] $y2]}
            east  {set box [list [expr {$x2 - $size}] $y1 $x2 $y2]}
        }
        lassign $box bx1 by1 bx2 by2
        rect ptap $bx1 $by1 $bx2 $by2
        rect li $bx1 $by1 $bx2 $by2
        rect m1 $bx1 $by1 $bx2 $by2
        # contacts keep clear of the corners, where the sides overlap
        set inset [expr {($size - 0.17) / 2.0}]
        if {$side in {south north}} {
            set cx1 [expr {$bx1 + $size + 0.2}]
            set cx2 [expr {$bx2 - $size - 0.2}]
            set cy1 [expr {$by1 + $inset}]
            set cy2 [expr {$by2 - $inset}]
        } else {
            set cx1 [expr {$bx1 + $inset}]
            set cx2 [expr {$bx2 - $inset}]
            set cy1 [expr {$by1 + $size + 0.2}]
            set cy2 [expr {$by2 - $size - 0.2}]
        }
        rect psc $cx1 $cy1 $cx2 $cy2
        rect mcon $cx1 $cy1 $cx2 $cy2
    }
}

proc layout::dac {sizing} {
    variable frames
    set frames {}

    # the cells, each drawn once, and every unit that the record sizes apart as a cell of its own
    foreach cell {dac_unit dac_ref dac_bias} {
        layout::$cell $sizing
        dict set frames $cell [bounds $cell]
    }
    foreach unit [record::own_units $sizing] {
        set cell [netlist::unit_cell $sizing $unit]
        layout::dac_unit [record::unit_sizing $sizing $unit] $cell
        dict set frames $cell [bounds $cell]
    }
    begin dac

    # spacing (um)
    set cell_gap 1.3
    set bias_gap 3.0
    set bus_gap 0.5
    set ring_gap 1.5
    set ring_width 0.6
    set pin_reach 1.0

    # bus widths (um). VSS and the outputs carry the full-scale current of the record's
    # conditions, so their widths follow it at a fixed current per um (150 and 200 uA), which
    # keeps the drop along the column the same share of the output for every unit current.
    set full_scale [conditions::full_scale_ua [dict get $sizing conditions] $record::units]
    set vss_width [bus_width $full_scale 150.0]
    set output_width [bus_width $full_scale 200.0]
    set vbn_width 0.6
    set shield_width 0.6
    set vddl_width 1.0
    set vcasc_width 1.0
    set vdrv_width 1.0

    # Every slot has the unit's pitch, the reference's too, so that cells k and k+1 sit
    # at the same distance either side of it. M1 of the reference lines up with M1 of the units.
    lassign [dict get $frames dac_unit] ux1 uy1 ux2 uy2
    lassign [dict get $frames dac_ref] rx1 ry1 rx2 ry2
    set pitch [expr {$ux2 - $ux1 + $cell_gap}]
    set origins {}
    set x 0
    foreach instance [column_order] {
        if {$instance eq "XREF"} {
            set cell dac_ref
            set left [expr {$x + ($ux2 - $ux1 - ($rx2 - $rx1)) / 2.0}]
            set bottom [expr {$ry1 - $uy1}]
        } else {
            set cell dac_unit
            if {[regexp {^XU(\d+)$} $instance -> unit]} {
                set cell [netlist::unit_cell $sizing $unit]
            }
            # a unit of its own size keeps its centre on the pitch and its M1 in line
            lassign [dict get $frames $cell] cx1 cy1 cx2
            set left [expr {$x + ($ux2 - $ux1 - ($cx2 - $cx1)) / 2.0}]
            set bottom [expr {$cy1 - $uy1}]
        }
        set left [ongrid $left]
        put $cell $instance $left $bottom
        dict set origins $instance [list $cell [list $left $bottom]]
        set x [expr {$x + $pitch}]
    }
    set row_east [expr {$x - $cell_gap}]
    set row_top [expr {$uy2 - $uy1}]

    # bias generators beyond the east end, bottoms in line
    lassign [dict get $frames dac_bias] bx1 by1 bx2 by2
    set bias_left [ongrid [expr {$row_east + $bias_gap}]]
    put dac_bias XBIAS $bias_left 0
    dict set origins XBIAS [list dac_bias [list $bias_left 0]]
    set east [expr {$bias_left + $bx2 - $bx1}]
    set top [expr {max($row_top, $by2 - $by1)}]

    # bus rows under the cells: VSS on met1 and met3, VBN between VSS shields, VDDL
    set vss_y [expr {-$vss_width / 2.0}]
    set vbn_y [expr {-$vss_width - $bus_gap - $vbn_width / 2.0}]
    set shield_y [expr {$vbn_y - $vbn_width / 2.0 - $bus_gap - $shield_width / 2.0}]
    set vddl_y [expr {$shield_y - $shield_width / 2.0 - $bus_gap - $vddl_width / 2.0}]
    set lowest [expr {$vddl_y - $vddl_width / 2.0}]

    # bus rows over the cells
    set outp_y [expr {$top + $bus_gap + $output_width / 2.0}]
    set outn_y [expr {$outp_y + $output_width + $bus_gap}]
    set vcasc_y [expr {$outn_y + ($output_width + $vcasc_width) / 2.0 + $bus_gap}]
    set vdrv_y [expr {$vcasc_y + ($vcasc_width + $vdrv_width) / 2.0 + $bus_gap}]
    set highest [expr {$vdrv_y + $vdrv_width / 2.0}]

    set west 0
    track m1 $west $east $vss_y $vss_width
    track m3 $west $east $vss_y $vss_width
    track m3 $west $east $vbn_y $vbn_width
    track m3 $west $east $shield_y $shield_width
    track m3 $west $east $vddl_y $vddl_width
    track m3 $west $east $outp_y $output_width
    track m3 $west $east $outn_y $output_width
    track m3 $west $east $vcasc_y $vcasc_width
    track m3 $west $east $vdrv_y $vdrv_width

    # VSS on met4 over VBN, tied to the met3 VSS rows beside it at both ends
    set cover_top [expr {$vss_y + $vss_width / 2.0}]
    set cover_bottom [expr {$shield_y - $shield_width / 2.0}]
    rect m4 $west $cover_bottom $east $cover_top
    foreach x [list [expr {$west + 0.5}] [expr {$east - 0.5}]] {
        via3 $x $vss_y
        via3 $x $shield_y
    }

    # bus that each port of a cell reaches, and the row it is on
    set rows [dict create OUTP $outp_y OUTN $outn_y VCASC $vcasc_y VDRV $vdrv_y \
        VBN $vbn_y IREF $vbn_y VDDL $vddl_y]
    set ring_bottom [expr {$lowest - $ring_gap - $ring_width}]
    set ring_top [expr {$highest + $ring_gap + $ring_width}]

    # stubs from every cell port to its bus
    set crossings {}
    dict for {instance entry} $origins {
        lassign $entry cell origin
        foreach name [dict keys [dict get $::layout::pins $cell]] {
            lassign [terminal $cell $origin $name] layer x y
            set net $name
            if {$instance in {XDUMMYA XDUMMYB} && $name in {D VBN}} {
                set net VSS
            }
            if {$net eq "VSS"} {
                # down to the met1 VSS bus, on the stub's own layer
                if {$layer eq "m1"} {
                    stub m1 $x $vss_y $y 0.23
                } else {
                    stub m2 $x $vss_y $y
                    via1 $x $vss_y v v
                }
                continue
            }
            if {$net eq "AVDD"} {
                stub m2 $x $y [expr {$ring_top + $pin_reach}]
                dict set crossings AVDD [list $x [expr {$ring_top + $pin_reach / 2.0}]]
                continue
            }
            if {[regexp {^XU(\d+)$} $instance -> number] && $net eq "D"} {
                set end [expr {$ring_bottom - $pin_reach}]
                stub m2 $x $end $y
                dict set crossings D$number [list $x [expr {$end + $pin_reach / 2.0}]]
                continue
            }
            if {![dict exists $rows $net]} {
                error "$instance: no bus for port $name"
            }
            set bus_y [dict get $rows $net]
            if {$bus_y > $y} {
                stub m2 $x $y $bus_y
            } else {
                stub m2 $x $bus_y $y
            }
            via2 $x $bus_y
        }
    }

    # The met1 and met3 VSS buses are joined by via arrays between the cells' stubs, two in
    # every unit's slot, so that the two run in parallel along the column.
    dict for {instance entry} $origins {
        lassign $entry cell origin
        if {![string match dac_unit* $cell]} {
            continue
        }
        lassign $origin ox
        foreach offset {6.0 9.0} {
            via_stack [expr {$ox + $offset}] $vss_y 1.2 1.4
        }
    }

    # guard ring round everything, tied to the VSS bus at the reference slot
    set ring_west [expr {$west - $ring_gap - $ring_width}]
    set ring_east [expr {$east + $ring_gap + $ring_width}]
    tap_ring $ring_west $ring_bottom $ring_east $ring_top $ring_width
    lassign [dict get $origins XREF] - ref_origin
    lassign [terminal dac_ref $ref_origin VSS] - tie_x
    set tie_x [expr {$tie_x + 1.0}]
    stub m1 $tie_x [expr {$ring_bottom + $ring_width / 2.0}] $vss_y 1.0

    # ports of the block
    foreach {name y} [list OUTP $outp_y OUTN $outn_y VDDL $vddl_y IREF $vbn_y] {
        pin $name m3 [expr {$west + 0.5}] $y
    }
    pin VSS m1 $tie_x [expr {$ring_bottom + $ring_width + 0.3}]
    dict for {name point} $crossings {
        lassign $point x y
        pin $name m2 $x $y
    }

    # The two dummies are alike, so LVS cannot tell which is which, and their inner nets would
    # come out of extraction unnamed. A label in the top cell names each for the oxide bench.
    foreach instance {XDUMMYA XDUMMYB} {
        lassign [dict get $origins $instance] cell origin
        dict for {name -} [dict get $::layout::names $cell] {
            lassign [terminal $cell $origin $name names] layer x y
            square $layer $x $y 0.14
            box values [ongrid $x]um [ongrid $y]um [ongrid $x]um [ongrid $y]um
            label [string tolower $instance]_$name c $layer
        }
    }

    # what the hand checks of the extracted view start from
    set units {}
    dict for {instance entry} $origins {
        if {[regexp {^XU\d+$} $instance]} {
            lassign [lindex $entry 1] x
            lappend units $instance [ongrid [expr {$x + ($ux2 - $ux1) / 2.0}]]
        }
    }
    drawn dac [dict create pitch_um [ongrid $pitch] vss_m1_width_um $vss_width vss_m3_width_um $vss_width \
        vbn_width_um $vbn_width d_width_um [dict get $::layout::width m2] d_crossings [llength [lsearch -all -regexp [dict keys $crossings] {^D\d+$}]] \
        unit_centres_um $units]
}

layout::main dac
