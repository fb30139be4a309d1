# Sizing record reader

source [file join [file dirname [file normalize [info script]]] conditions.tcl]

namespace eval record {
    # kit limits per device kind: minimum w, minimum l (um)
    variable kinds {
        nfet_01v8         {0.42 0.15}
        pfet_01v8         {0.42 0.15}
        nfet_g5v0d10v5    {0.42 0.5}
        pfet_g5v0d10v5    {0.42 0.5}
        res_xhigh_po_0p35 {0.35 0.5}
    }
    variable grid 0.005

    # every device the netlister and the layouts draw on
    variable required {
        m1 switch cascode keepalive buf_n buf_p drv_n drv_p
        bias_n bias_p vcasc_n vcasc_cap
        vdrv_level vdrv_follow vdrv_load vdrv_cap vbn_cap
    }
    variable corners {tt ss_hot ss_cold ff_hot ff_cold sf fs}

    # the devices of a unit cell, which an instance line may size apart, and the units of the array
    variable unit_roles {m1 switch cascode keepalive buf_n buf_p drv_n drv_p}
    variable units 15
}

proc record::fail {file message} {
    return -code error -errorcode {RECORD INVALID} "sizing record $file: $message"
}

# Reads FILE in a safe interpreter and returns a dict:
#   kit KIT devices {NAME {kind K w W l L nf NF}} instances {UNIT {ROLE {kind K w W l L nf NF}}}
#   predicted {CORNER {FIGURE VALUE}}
proc record::read {file} {
    if {![file readable $file]} {
        fail $file "cannot be read"
    }
    set channel [open $file r]
    set text [::read $channel]
    close $channel
    parse $text $file
}

# the same from TEXT, with NAME standing for the file in messages
proc record::parse {text file} {
    variable required
    set interp [interp create -safe]
    foreach command [$interp eval {info commands}] {
        if {$command ni {set list lindex llength expr if foreach incr}} {
            $interp hide $command
        }
    }
    set state [dict create kit "" devices {} instances {} predicted {} version "" conditions {}]
    $interp alias record  ::record::Record $file
    $interp alias conditions ::record::Conditions $file
    $interp alias device  ::record::Device $file
    $interp alias instance ::record::Instance $file
    $interp alias predicted ::record::Predicted $file
    variable Current $state
    set code [catch {$interp eval $text} message options]
    interp delete $interp
    if {$code} {
        # a line that the record's own commands refused already says why
        if {[dict get $options -errorcode] eq {RECORD INVALID}} {
            return -code error -errorcode {RECORD INVALID} $message
        }
        fail $file "cannot be read: $message"
    }
    variable Current
    set result $Current

    if {[dict get $result version] eq ""} {
        fail $file "has no 'record' line"
    }
    if {[dict get $result kit] eq ""} {
        fail $file "names no kit on its record line"
    }
    if {![llength [dict get $result conditions]]} {
        fail $file "has no 'conditions' line"
    }
    foreach name $required {
        if {![dict exists $result devices $name]} {
            fail $file "device '$name' is missing"
        }
    }

    # a unit's own sizes take the rest of their fields from the shared device
    dict for {unit roles} [dict get $result instances] {
        dict for {role fields} $roles {
            set sizes [dict merge [dict remove [dict get $result devices $role] kind] $fields]
            dict set result instances $unit $role \
                [sized $file "unit $unit's $role" [dict get $result devices $role kind] $sizes]
        }
    }
    return $result
}

proc record::Record {file version args} {
    variable Current
    if {$version ne "1"} {
        fail $file "record version '$version' is not 1"
    }
    if {[llength $args] % 2} {
        fail $file "record line has an odd number of fields"
    }
    dict for {key value} $args {
        if {$key ne "kit"} {
            fail $file "record line has an unknown field '$key'"
        }
        if {$value ne "sky130A"} {
            fail $file "kit '$value' is not one this netlister draws (sky130A)"
        }
        dict set Current kit $value
    }
    dict set Current version $version
    return
}

# the operating conditions that the record was sized for, as design/conditions.tcl gives them
proc record::Conditions {file args} {
    variable Current
    if {[llength [dict get $Current conditions]]} {
        fail $file "the conditions are given twice"
    }
    if {[llength $args] % 2} {
        fail $file "conditions line has an odd number of fields"
    }
    set text ""
    foreach {key value} $args {
        append text "$key $value\n"
    }
    if {[catch {conditions::parse $text "of the record"} message]} {
        fail $file [string map {"operating conditions of the record: " "conditions line: "} $message]
    }
    dict set Current conditions $message
    return
}

# the record's conditions line for CONDITIONS
proc record::conditions_line {conditions} {
    set words {}
    foreach key $conditions::keys {
        lappend words $key [dict get $conditions $key]
    }
    return "conditions [join $words]"
}

proc record::Device {file name kind args} {
    variable Current
    variable kinds
    if {[dict exists $Current devices $name]} {
        fail $file "device '$name' is given twice"
    }
    if {![dict exists $kinds $kind]} {
        fail $file "device '$name' has unknown kind '$kind'"
    }
    set sizes [fields $file "device '$name'" $args]
    dict set sizes nf [expr {[dict exists $sizes nf] ? [dict get $sizes nf] : 1}]
    foreach key {w l} {
        if {![dict exists $sizes $key]} {
            fail $file "device '$name' has no size $key"
        }
    }
    dict set Current devices $name [sized $file "device '$name'" $kind $sizes]
    return
}

# an instance line: unit UNIT of the array with its own size of ROLE, for example
#   instance 7 m1 w 3.75
proc record::Instance {file unit role args} {
    variable Current
    variable unit_roles
    variable units
    if {![regexp {^[1-9][0-9]*$} $unit] || $unit > $units} {
        fail $file "instance '$unit' is not a unit cell of the array (1 ... $units)"
    }
    if {$role ni $unit_roles} {
        fail $file "instance $unit: a unit cell has no device '$role' (it holds [join $unit_roles {, }])"
    }
    if {[dict exists $Current instances $unit $role]} {
        fail $file "instance $unit: $role is sized twice"
    }
    if {![llength $args]} {
        fail $file "instance $unit: $role is given no size"
    }
    dict set Current instances $unit $role [fields $file "instance $unit: $role" $args]
    return
}

# the w, l and nf fields of a line as a dict; WHAT names the line in messages
proc record::fields {file what values} {
    if {[llength $values] % 2} {
        fail $file "$what has an odd number of fields"
    }
    set sizes {}
    dict for {key value} $values {
        if {$key ni {w l nf}} {
            fail $file "$what has an unknown field '$key'"
        }
        if {![string is double -strict $value] || $value <= 0} {
            fail $file "$what has $key = '$value', not a positive number"
        }
        dict set sizes $key $value
    }
    return $sizes
}

# SIZES (w, l, nf) of a device of KIND held to the kit's grid and minimum, as a record entry
proc record::sized {file what kind sizes} {
    variable kinds
    variable grid
    set nf [dict get $sizes nf]
    if {![string is integer -strict $nf]} {
        fail $file "$what has nf = '$nf', not a whole number"
    }
    lassign [dict get $kinds $kind] wmin lmin
    set w [dict get $sizes w]
    set l [dict get $sizes l]
    # each finger must sit on the manufacturing grid and above the kit's minimum
    foreach {key value minimum} [list w [expr {double($w) / $nf}] $wmin l $l $lmin] {
        set steps [expr {$value / $grid}]
        if {abs($steps - round($steps)) > 1e-6} {
            fail $file "$what has $key = $value um per finger, off the kit's ${grid} um grid"
        }
        if {$value < $minimum - 1e-9} {
            fail $file "$what has $key = $value um per finger, below the kit's minimum of $minimum um for $kind"
        }
    }
    dict create kind $kind w $w l $l nf $nf
}

proc record::Predicted {file corner args} {
    variable Current
    variable corners
    if {$corner ni $corners} {
        fail $file "predicted figures for unknown corner '$corner'"
    }
    if {[llength $args] % 2} {
        fail $file "predicted line for $corner has an odd number of fields"
    }
    dict for {key value} $args {
        if {![string is double -strict $value]} {
            fail $file "predicted $key at $corner is '$value', not a number"
        }
        dict set Current predicted $corner $key $value
    }
    return
}

# one device's fields
proc record::device {sizing name} {
    if {![dict exists $sizing devices $name]} {
        return -code error -errorcode {RECORD INVALID} "sizing record has no device '$name'"
    }
    dict get $sizing devices $name
}

# the units that the record sizes apart, in order
proc record::own_units {sizing} {
    if {![dict exists $sizing instances]} {
        return {}
    }
    lsort -integer [dict keys [dict get $sizing instances]]
}

# the record as unit UNIT sees it: its own sizes in place of the shared devices
proc record::unit_sizing {sizing unit} {
    if {[dict exists $sizing instances $unit]} {
        dict for {role fields} [dict get $sizing instances $unit] {
            dict set sizing devices $role $fields
        }
    }
    return $sizing
}
