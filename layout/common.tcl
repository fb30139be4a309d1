# Drawing procs shared by the DAC cell layouts

source [file join [file dirname [info script]] .. lib dac netlist.tcl]

namespace eval layout {
    variable grid 0.005
    variable ports {}
    variable cell ""

    # port and inner-net label positions of every cell drawn in this session:
    # {CELL {NAME {LAYER X Y}}}
    variable pins {}
    variable names {}

    # default wire widths (um)
    variable width {li 0.17 m1 0.23 m2 0.26 m3 0.3 m4 0.3}

    # gate types that the generators draw, for finding a device's fingers
    variable gates {nfet pfet mvnfet mvpfet}
}

proc layout::ongrid {value} {
    variable grid
    format %.3f [expr {round($value / $grid) * $grid}]
}

proc layout::rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    box values [ongrid $x1]um [ongrid $y1]um [ongrid $x2]um [ongrid $y2]um
    paint $layer
}

# straight wire between two points, reaching half its width past each end
proc layout::wire {layer x1 y1 x2 y2 {size ""}} {
    variable width
    if {$size eq ""} {
        set size [dict get $width $layer]
    }
    set half [expr {$size / 2.0}]
    if {abs($x1 - $x2) > 1e-6 && abs($y1 - $y2) > 1e-6} {
        error "wire on $layer from ($x1, $y1) to ($x2, $y2) is not straight"
    }
    rect $layer [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
        [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]
}

# wire through a list of corner points
proc layout::path {layer points {size ""}} {
    foreach {x1 y1} [lrange $points 0 end-2] {x2 y2} [lrange $points 2 end] {
        wire $layer $x1 $y1 $x2 $y2 $size
    }
}

# vertical wire from Y1 to Y2 that ends exactly there, for stubs that stop on a cell's edge
proc layout::stub {layer x y1 y2 {size ""}} {
    variable width
    if {$size eq ""} {
        set size [dict get $width $layer]
    }
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

proc layout::square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# m1 to m2; each pad is longer along its own direction
proc layout::via1 {x y {lower v} {upper h}} {
    foreach {layer direction} [list m1 $lower m2 $upper] {
        if {$direction eq "v"} {
            rect $layer [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
        } else {
            rect $layer [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
        }
    }
    square via1 $x $y 0.26
}

# m2 to m3, and m3 to m4, with square pads
proc layout::via2 {x y} {
    square m2 $x $y 0.45
    square m3 $x $y 0.45
    square via2 $x $y 0.28
}

proc layout::via3 {x y} {
    square m3 $x $y 0.5
    square m4 $x $y 0.5
    square via3 $x $y 0.32
}

# m1 to m3 through arrays of via1 and via2 over WIDTH x HEIGHT, for low-resistance joins
proc layout::via_stack {x y width height} {
    set half_x [expr {$width / 2.0}]
    set half_y [expr {$height / 2.0}]
    foreach layer {m1 m2 m3} {
        rect $layer [expr {$x - $half_x - 0.1}] [expr {$y - $half_y - 0.1}] \
            [expr {$x + $half_x + 0.1}] [expr {$y + $half_y + 0.1}]
    }
    foreach layer {via1 via2} {
        rect $layer [expr {$x - $half_x}] [expr {$y - $half_y}] [expr {$x + $half_x}] [expr {$y + $half_y}]
    }
}

# port label on metal, numbered in the schematic's port order
proc layout::pin {name layer x y} {
    variable ports
    variable pins
    variable cell
    if {$name ni $ports} {
        error "$name is not a port of the schematic"
    }
    dict set pins $cell $name [list $layer [ongrid $x] [ongrid $y]]
    box values [ongrid $x]um [ongrid $y]um [ongrid $x]um [ongrid $y]um
    label $name c $layer
    port make [expr {[lsearch $ports $name] + 1}]
}

# label of an inner net, so that the extracted array keeps its schematic name
proc layout::name {name layer x y} {
    variable names
    variable cell
    dict set names $cell $name [list $layer [ongrid $x] [ongrid $y]]
    box values [ongrid $x]um [ongrid $y]um [ongrid $x]um [ongrid $y]um
    label $name c $layer
}

# starts cell NAME, with the ports of the schematic's cell PORTS_OF (default NAME itself)
proc layout::begin {name {ports_of ""}} {
    variable ports
    variable cell
    if {$ports_of eq ""} {
        set ports_of $name
    }
    set cell $name
    set ports [dict get $netlist::ports $ports_of]
    cellname create $cell
    load $cell
    units microns
    snap internal
    box values 0 0 0 0
}

# writes the GDS into $LAYOUT_OUT (default build/layout)
proc layout::folder {} {
    global env
    set folder build/layout
    if {[info exists env(LAYOUT_OUT)] && $env(LAYOUT_OUT) ne ""} {
        set folder $env(LAYOUT_OUT)
    }
    file mkdir $folder
    return $folder
}

# Writes CELL.drawn beside the GDS: the drawn sizes that the hand checks of the
# extracted view start from, one "key value" per line.
proc layout::drawn {cell figures} {
    set path [file join [folder] $cell.drawn]
    set channel [open $path.tmp w]
    puts $channel "# $cell, written by layout/$cell.tcl with its GDS; do not edit"
    dict for {key value} $figures {
        puts $channel "$key $value"
    }
    close $channel
    file rename -force $path.tmp $path
}

proc layout::finish {cell} {
    set folder [folder]
    load $cell
    select top cell
    puts "$cell: [join [lmap value [box values] {format %.3f $value}]] um"
    select clear
    # written beside the target and renamed, so a failed run leaves the last GDS in place
    set target [file join $folder $cell.gds]
    set partial [file join $folder $cell.partial.gds]
    file delete $partial
    gds write $partial
    if {![file exists $partial]} {
        error "$target was not written"
    }
    file rename -force $partial $target
}

# moves a device's lower-left corner to (x, y) and fails where Magic put it elsewhere
proc layout::place {name x y} {
    select cell $name
    move to ${x}um ${y}um
    select cell $name
    lassign [box values] placed_x placed_y
    if {abs($placed_x - $x) > 0.001 || abs($placed_y - $y) > 0.001} {
        error "device $name could not be moved to ($x, $y)"
    }
    select clear
}

# Bounding box of TYPES inside the cell being edited, within AREA.
proc layout::extent {types area} {
    box values {*}[lmap value $area {format %sum $value}]
    select clear
    select area $types
    set found [select bbox]
    select clear
    return $found
}

# One kit device drawn by its generator with the sizes of ROLE in the record,
# placed with the lower left of its outline at X Y.  Returns a dict of what
# the routing needs, in the parent's um.
proc layout::device {sizing role name x y args} {
    variable gates
    set fields [record::device $sizing $role]
    set nf [dict get $fields nf]
    set l [dict get $fields l]
    set finger [expr {[dict get $fields w] / $nf}]
    set parent [cellname list self]
    set x [ongrid $x]
    set y [ongrid $y]

    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__[dict get $fields kind] $name \
        w $finger l $l nf $nf guard 1 {*}$args
    set definition [instance list celldef $name]
    if {$definition eq ""} {
        error "device $name was not placed"
    }

    # read the drawn geometry back from the device cell
    load $definition
    select top cell
    set outline [box values]
    set gate [extent [join $gates ,] $outline]
    set ring [extent li $outline]
    lassign $gate gx1 gy1 gx2 gy2
    lassign $outline ox1 oy1 ox2 oy2
    set top ""
    set bottom ""
    set above [extent pc [list $ox1 $gy2 $ox2 $oy2]]
    if {[llength $above] == 4} {
        set top [expr {([lindex $above 1] + [lindex $above 3]) / 2.0}]
    }
    set below [extent pc [list $ox1 $oy1 $ox2 $gy1]]
    if {[llength $below] == 4} {
        set bottom [expr {([lindex $below 1] + [lindex $below 3]) / 2.0}]
    }
    load $parent

    place $name $x $y
    set dx [expr {$x - $ox1}]
    set dy [expr {$y - $oy1}]

    set pitch [expr {$l + 2 * [dict get $sky130::ruleset gate_to_diffcont]}]
    if {$nf > 1 && abs(($gx2 - $gx1 - $l) / ($nf - 1) - $pitch) > 0.002} {
        error "$name: finger pitch differs from [format %.3f $pitch] um"
    }
    set shift [list $dx $dy $dx $dy]
    set result [dict create name $name nf $nf l $l w $finger pitch $pitch \
        outline [lmap value $outline offset $shift {expr {$value + $offset}}] \
        gate [lmap value $gate offset $shift {expr {$value + $offset}}] \
        ring [lmap value $ring offset $shift {expr {$value + $offset}}] \
        top [expr {$top eq "" ? "" : $top + $dy}] \
        bottom [expr {$bottom eq "" ? "" : $bottom + $dy}]]
    return $result
}

# centre of source/drain stripe K (0 to nf, left to right)
proc layout::stripe {device k} {
    set left [lindex [dict get $device gate] 0]
    expr {$left + [dict get $device l] / 2.0 + ($k - 0.5) * [dict get $device pitch]}
}

# centre of gate finger I
proc layout::finger {device i} {
    set left [lindex [dict get $device gate] 0]
    expr {$left + [dict get $device l] / 2.0 + $i * [dict get $device pitch]}
}

# vertical extent of the channel
proc layout::low {device} {
    lindex [dict get $device gate] 1
}
proc layout::high {device} {
    lindex [dict get $device gate] 3
}
proc layout::middle {device} {
    expr {([low $device] + [high $device]) / 2.0}
}

# centre line of one side of the guard ring (west, east, south, north)
proc layout::ring {device side} {
    lassign [dict get $device ring] x1 y1 x2 y2
    set half 0.085
    switch -- $side {
        west  {expr {$x1 + $half}}
        east  {expr {$x2 - $half}}
        south {expr {$y1 + $half}}
        north {expr {$y2 - $half}}
    }
}

proc layout::outline {device side} {
    lassign [dict get $device outline] x1 y1 x2 y2
    dict get [dict create west $x1 south $y1 east $x2 north $y2] $side
}

proc layout::centre {device} {
    lassign [dict get $device outline] x1 y1 x2 y2
    expr {($x1 + $x2) / 2.0}
}

proc layout::across {device} {
    lassign [dict get $device outline] x1 y1 x2 y2
    expr {$x2 - $x1}
}

# moves a placed device and returns its updated dict
proc layout::shift {device dx dy} {
    set dx [ongrid $dx]
    set dy [ongrid $dy]
    set name [dict get $device name]
    select cell $name
    lassign [box values] x1 y1
    place $name [ongrid [expr {$x1 + $dx}]] [ongrid [expr {$y1 + $dy}]]
    foreach key {outline gate ring} {
        dict set device $key [lmap value [dict get $device $key] offset [list $dx $dy $dx $dy] {expr {$value + $offset}}]
    }
    foreach key {top bottom} {
        if {[dict get $device $key] ne ""} {
            dict set device $key [expr {[dict get $device $key] + $dy}]
        }
    }
    return $device
}

# bounding box of a drawn cell, in um
proc layout::bounds {name} {
    set parent [cellname list self]
    load $name
    select top cell
    set result [lmap value [box values] {ongrid $value}]
    select clear
    if {$parent ne ""} {
        load $parent
    }
    return $result
}

# Draws CELL from the record and writes its GDS, unless a top-level script
# has sourced this file to draw the cell inside its own session.
proc layout::main {cell} {
    variable library
    if {[info exists library]} {
        return
    }
    run {
        set record design/sizing.tcl
        if {[info exists ::env(LAYOUT_RECORD)] && $::env(LAYOUT_RECORD) ne ""} {
            set record $::env(LAYOUT_RECORD)
        }
        set sizing [record::read $record]
        layout::$cell $sizing
        layout::finish $cell
    }
}

# runs BODY, writes the error and leaves magic with status 1 if it fails
proc layout::run {body} {
    if {[catch {uplevel 1 $body} message]} {
        puts stderr "layout: $message"
        puts stderr $::errorInfo
        exit 1
    }
    exit 0
}
