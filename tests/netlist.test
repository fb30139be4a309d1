# SPICE netlister

source [file join $::root lib dac netlist.tcl]
source [file join $::root tests records.tcl]

# instance, record role and terminal count of every kit device in each cell
set devices {
    dac_unit {M1 m1 M2 switch M3 switch M4 cascode M5 cascode M6 keepalive M7 keepalive MB1N buf_n MB1P buf_p MB2N buf_n
              MB2P buf_p MD1N drv_n MD1P drv_p MD2N drv_n MD2P drv_p}
    dac_ref  {M1 m1 M2 switch M4 cascode}
    dac      {MN1 bias_n MP1 bias_p MP2 bias_p MC1 vcasc_n MC2 vcasc_cap MP3 bias_p
              MG1 vdrv_follow MG2 vdrv_level MF1 vdrv_follow RL1 vdrv_load MC3 vdrv_cap
              MC4 vbn_cap}
}

# the kit devices of a netlist as {INSTANCE {kind K w W l L}}
proc kit_devices {text} {
    set result {}
    foreach line [split $text \n] {
        if {[regexp {^X(\S+) .* sky130_fd_pr__(\S+)(.*)$} $line -> instance kind fields]} {
            set entry [dict create kind $kind]
            foreach {- key value} [regexp -all -inline {(\w+)=(\S+)} $fields] {
                dict set entry $key $value
            }
            dict set result $instance $entry
        }
    }
    return $result
}

proc sizes_match {recordfile} {
    set sizing [record::read $recordfile]
    set problems {}
    foreach {cell table} $::devices {
        set found [kit_devices [netlist::cell $sizing $cell]]
        if {[dict size $found] != [dict size $table]} {
            lappend problems "$cell has [dict size $found] kit devices, not [dict size $table]"
        }
        foreach {instance role} $table {
            set want [record::device $sizing $role]
            set have [dict get $found $instance]
            if {[dict get $have kind] ne [dict get $want kind]} {
                lappend problems "$cell $instance is [dict get $have kind]"
            }
            foreach key {w l} {
                if {[string match res_* [dict get $want kind]] && $key eq "w"} {
                    continue
                }
                if {![dict exists $have $key] || [dict get $have $key] != [dict get $want $key]} {
                    lappend problems "$cell $instance $key differs from the record"
                }
            }
        }
    }
    return $problems
}

test netlist-design-sizes "the schematics carry exactly the design record's sizes" -body {
    sizes_match [file join $::root design sizing.tcl]
} -result {}

test netlist-other-sizes "the schematics follow a record with other sizes" -body {
    sizes_match [file join $::root tests cases record_other_sizes.tcl]
} -result {}

test netlist-not-fixed "the two records give different schematics" -body {
    set first [netlist::cell [record::read [file join $::root design sizing.tcl]] dac_unit]
    set second [netlist::cell [record::read [file join $::root tests cases record_other_sizes.tcl]] dac_unit]
    expr {$first ne $second}
} -result 1

test netlist-ports "subcircuit ports in their order" -body {
    set sizing [record::read [file join $::root design sizing.tcl]]
    lmap cell {dac_unit dac_ref dac} {
        regexp -line {^\.subckt (\S+) (.*)$} [netlist::cell $sizing $cell] -> name ports
        list $name $ports
    }
} -result {{dac_unit {D OUTP OUTN VBN VCASC VDRV VDDL VSS}} {dac_ref {IREF VCASC VDRV VSS}} {dac {D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 OUTP OUTN IREF AVDD VDDL VSS}}}

test netlist-array "15 units on their own inputs, two dummies off, one reference slot" -body {
    set text [netlist::cell [record::read [file join $::root design sizing.tcl]] dac]
    set units [regexp -all -inline -line {^XU(\d+) D(\d+) OUTP OUTN IREF VCASC VDRV VDDL VSS dac_unit$} $text]
    set pairs [lmap {- unit input} $units {expr {$unit == $input}}]
    list [llength $pairs] [lsort -unique $pairs] \
        [llength [regexp -all -inline -line {^XDUMMY[AB] VSS OUTP OUTN VSS VCASC VDRV VDDL VSS dac_unit$} $text]] \
        [llength [regexp -all -inline -line {^XREF IREF VCASC VDRV VSS dac_ref$} $text]]
} -result {15 1 2 1}

test netlist-reference-gate "the reference M1 takes its gate from the top of the stack" -body {
    set text [netlist::cell [record::read [file join $::root design sizing.tcl]] dac_ref]
    list [regexp -line {^XM1 n1 IREF VSS VSS } $text] [regexp -line {^XM4 IREF VCASC n2 VSS } $text]
} -result {1 1}

test netlist-unknown-cell "an unknown cell fails" -body {
    netlist::cell [record::read [file join $::root design sizing.tcl]] dac_bandgap
} -returnCodes error -result {no such cell 'dac_bandgap' (cells: dac_unit, dac_ref, dac)}

test netlist-command-bad-record "a garbled record stops the command and keeps the earlier schematics" -body {
    set dir [makeDirectory netlist_out]
    exec tclsh [file join $::root bin nascent-sizer] netlist --out $dir
    set before [file mtime [file join $dir dac.spice]]
    set size [file size [file join $dir dac.spice]]
    set code [catch {exec tclsh [file join $::root bin nascent-sizer] netlist --out $dir \
        --record [file join $::root tests cases record_garbled.tcl]} message]
    list $code [string match "*record_garbled.tcl: cannot be read*" $message] \
        [expr {[file size [file join $dir dac.spice]] == $size}] [glob -nocomplain -directory $dir *.tmp]
} -result {1 1 1 {}}

test netlist-command-help "the command answers --help" -body {
    exec tclsh [file join $::root bin nascent-sizer] netlist --help
} -match glob -result {usage: nascent-sizer netlist*}

test netlist-command-unknown "an unknown option fails" -body {
    exec tclsh [file join $::root bin nascent-sizer] netlist --colour red
} -returnCodes error -match glob -result {*unknown option '--colour'*}

# Review case R8: one unit of its own size is the only instance that differs. The unit cell's own
# schematic stays as it is, the array's XU7 takes dac_unit_7, and dac_unit_7 is dac_unit but for M1.
test netlist-own-unit "only the unit that the record sizes apart differs" -body {
    set plain [record::read [file join $::root tests cases record_other_sizes.tcl]]
    set own [record::read [instance_record record_instance_own_m1.tcl [temporaryDirectory]]]
    set unit_same [expr {[netlist::cell $plain dac_unit] eq [netlist::cell $own dac_unit]}]
    set before [split [netlist::cell $plain dac] \n]
    set after [split [netlist::cell $own dac] \n]
    set start [lsearch -exact $after ".subckt dac_unit_7 D OUTP OUTN VBN VCASC VDRV VDDL VSS"]
    set changed {}
    foreach old $before new [lrange $after 0 [llength $before]-1] {
        if {$old ne $new} {
            lappend changed $new
        }
    }
    set body [lrange $after $start+1 end-2]
    set shared [lrange [split [netlist::cell $plain dac_unit] \n] 2 end-2]
    set differs {}
    foreach old $shared new $body {
        if {$old ne $new} {
            lappend differs $new
        }
    }
    list $unit_same $changed [expr {$start == [llength $before]}] [lindex $after end-1] $differs
} -result {1 {{XU7 D7 OUTP OUTN IREF VCASC VDRV VDDL VSS dac_unit_7}} 1 {.ends dac_unit_7} {{XM1 n1 VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4.55 l=4.35}}}

test netlist-command-bad-instance "a record with an instance that does not exist stops the netlister" -body {
    set dir [makeDirectory netlist_bad_instance]
    set code [catch {exec tclsh [file join $::root bin nascent-sizer] netlist --out $dir \
        --record [instance_record record_instance_unknown_unit.tcl [temporaryDirectory]]} message]
    list $code [string match "*instance '16' is not a unit cell of the array*" $message] [glob -nocomplain -directory $dir *]
} -result {1 1 {}}


# The record accepts an instance line for exactly the devices that the unit cell is netlisted from.
test netlist-unit-roles "the record's unit roles are the unit cell's devices" -body {
    set roles [lsort -unique [lmap {instance role} [dict get $devices dac_unit] {set role}]]
    list [expr {$roles eq [lsort $record::unit_roles]}] [llength $roles]
} -result {1 8}
cleanupTests
