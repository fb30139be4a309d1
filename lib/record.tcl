# Sizing record reader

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
}

proc record::fail {file message} {
    return -code error -errorcode {RECORD INVALID} "sizing record $file: $message"
}

# Reads FILE in a safe interpreter and returns a dict:
#   kit KIT devices {NAME {kind K w W l L nf NF}} predicted {CORNER {FIGURE VALUE}}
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
    set state [dict create kit "" devices {} predicted {} version ""]
    $interp alias record  ::record::Record $file
    $interp alias device  ::record::Device $file
    $interp alias predicted ::record::Predicted $file
    variable Current $state
    set code [catch {$interp eval $text} message]
    interp delete $interp
    if {$code} {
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
    foreach name $required {
        if {![dict exists $result devices $name]} {
            fail $file "device '$name' is missing"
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

proc record::Device {file name kind args} {
    variable Current
    variable kinds
    variable grid
    if {[dict exists $Current devices $name]} {
        fail $file "device '$name' is given twice"
    }
    if {![dict exists $kinds $kind]} {
        fail $file "device '$name' has unknown kind '$kind'"
    }
    if {[llength $args] % 2} {
        fail $file "device '$name' has an odd number of fields"
    }
    set sizes [dict create nf 1]
    dict for {key value} $args {
        if {$key ni {w l nf}} {
            fail $file "device '$name' has an unknown field '$key'"
        }
        if {![string is double -strict $value] || $value <= 0} {
            fail $file "device '$name' has $key = '$value', not a positive number"
        }
        dict set sizes $key $value
    }
    foreach key {w l} {
        if {![dict exists $sizes $key]} {
            fail $file "device '$name' has no size $key"
        }
    }
    set nf [dict get $sizes nf]
    if {![string is integer -strict $nf]} {
        fail $file "device '$name' has nf = '$nf', not a whole number"
    }
    lassign [dict get $kinds $kind] wmin lmin
    set w [dict get $sizes w]
    set l [dict get $sizes l]
    # each finger must sit on the manufacturing grid and above the kit's minimum
    foreach {key value minimum} [list w [expr {double($w) / $nf}] $wmin l $l $lmin] {
        set steps [expr {$value / $grid}]
        if {abs($steps - round($steps)) > 1e-6} {
            fail $file "device '$name' has $key = $value um per finger, off the kit's ${grid} um grid"
        }
        if {$value < $minimum - 1e-9} {
            fail $file "device '$name' has $key = $value um per finger, below the kit's minimum of $minimum um for $kind"
        }
    }
    dict set Current devices $name [dict create kind $kind w $w l $l nf $nf]
    return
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
