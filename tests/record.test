# Sizing record reader

source [file join $::root lib record.tcl]
source [file join $::root tests records.tcl]

proc case {name} {
    file join $::root tests cases $name
}

test record-design "the design's record reads with every device" -body {
    set sizing [record::read [file join $::root design sizing.tcl]]
    list [dict get $sizing kit] [llength [dict keys [dict get $sizing devices]]] \
        [dict get [record::device $sizing m1] kind] [dict get [record::device $sizing m1] nf] \
        [dict keys [dict get $sizing predicted]]
} -result {sky130A 17 nfet_g5v0d10v5 2 {tt ss_hot ss_cold ff_hot ff_cold sf fs}}

test record-missing-size "a device without a length fails" -body {
    record::read [case record_missing_size.tcl]
} -returnCodes error -match glob -result {*device 'm1' has no size l}

test record-garbled "a record cut off mid-line fails" -body {
    record::read [case record_garbled.tcl]
} -returnCodes error -match glob -result {*record_garbled.tcl: cannot be read: missing close-brace*}

test record-off-grid "a width off the 5 nm grid fails" -body {
    record::read [case record_off_grid.tcl]
} -returnCodes error -match glob -result {*device 'switch' has w = 2.003 um per finger, off the kit's 0.005 um grid}

# A whole width over whole fingers must not be divided as integers (1 / 2 would read as 0).
test record-whole-width-fingers "a whole width over two fingers gives half-micron fingers" -body {
    dict get [record::device [record::read [case record_whole_width_fingers.tcl]] m1] w
} -result 1

test record-finger-off-grid "a finger width off the grid fails" -body {
    record::read [case record_finger_off_grid.tcl]
} -returnCodes error -match glob -result {*device 'm1' has w = 4.0025 um per finger, off the kit's 0.005 um grid}

test record-short-channel "a thin switch 5 nm under the minimum length fails" -body {
    record::read [case record_short_channel.tcl]
} -returnCodes error -match glob -result {*device 'switch' has l = 0.145 um per finger, below the kit's minimum of 0.15 um for nfet_01v8}

test record-short-thick "a thick cascode 5 nm under its minimum length fails" -body {
    record::read [case record_narrow_thick.tcl]
} -returnCodes error -match glob -result {*device 'cascode' has l = 0.495 um per finger, below the kit's minimum of 0.5 um for nfet_g5v0d10v5}

test record-unknown-kind "an unknown device kind fails" -body {
    record::read [case record_unknown_kind.tcl]
} -returnCodes error -match glob -result {*device 'm1' has unknown kind 'nfet_g5v0d10v5_lvt'}

test record-wrong-kit "a record for another kit fails" -body {
    record::read [case record_wrong_kit.tcl]
} -returnCodes error -match glob -result {*kit 'nokit' is not one this netlister draws (sky130A)}

test record-not-number "a width that is not a number fails" -body {
    record::read [case record_not_number.tcl]
} -returnCodes error -match glob -result {*device 'm1' has w = 'eight', not a positive number}

test record-no-header "a record without its record line fails" -body {
    record::read [case record_no_header.tcl]
} -returnCodes error -match glob -result {*has no 'record' line}

test record-missing-device "a record without the cascode fails" -body {
    record::read [case record_missing_device.tcl]
} -returnCodes error -match glob -result {*device 'cascode' is missing}

test record-no-kit "a record line without a kit fails" -body {
    record::read [case record_no_kit.tcl]
} -returnCodes error -match glob -result {*names no kit on its record line}

test record-unknown-role "asking for a device the record does not hold fails" -body {
    record::device [record::read [file join $::root design sizing.tcl]] m9
} -returnCodes error -result {sizing record has no device 'm9'}

test record-missing-file "a record that does not exist fails" -body {
    record::read [case no_such_record.tcl]
} -returnCodes error -match glob -result {*no_such_record.tcl: cannot be read}

test record-no-commands "a record cannot run commands" -body {
    set file [makeFile "record 1 kit sky130A\nexec true\n" record_exec.tcl]
    record::read $file
} -returnCodes error -match glob -result {*cannot be read: invalid command name "exec"}

test record-at-minimum "sizes exactly at the kit's minimum read" -body {
    set file [makeFile "record 1 kit sky130A\nconditions unit_current_ua 20 load_ohm 1000 load_ff 200 sample_rate_mhz 200\ndevice switch nfet_01v8 w 0.42 l 0.15\ndevice cascode nfet_g5v0d10v5 w 0.42 l 0.5" record_minimum.tcl]
    catch {record::read $file} message
    set message
} -match glob -result {*device 'm1' is missing}

# a unit of its own size

proc case_text {name} {
    set channel [open [case $name] r]
    set text [read $channel]
    close $channel
    string trim $text
}

test record-instance "a unit's own width takes its length and fingers from the shared M1" -body {
    set sizing [record::read [instance_record record_instance_own_m1.tcl [temporaryDirectory]]]
    list [record::own_units $sizing] [dict get $sizing instances 7 m1] \
        [dict get [record::device [record::unit_sizing $sizing 7] m1] w] \
        [dict get [record::device [record::unit_sizing $sizing 8] m1] w] \
        [dict get [record::device $sizing m1] w]
} -result {7 {kind nfet_g5v0d10v5 w 4.55 l 4.35 nf 1} 4.55 9.1 9.1}

test record-instance-none "the design's record sizes no unit apart" -body {
    record::own_units [record::read [file join $::root design sizing.tcl]]
} -result {}

test record-instance-unknown-unit "an instance past the array's 15 units fails" -body {
    record::read [instance_record record_instance_unknown_unit.tcl [temporaryDirectory]]
} -returnCodes error -match glob -result {*record_instance_unknown_unit.tcl: instance '16' is not a unit cell of the array (1 ... 15)}

test record-instance-unknown-device "an instance of a device that a unit cell lacks fails" -body {
    record::read [instance_record record_instance_unknown_device.tcl [temporaryDirectory]]
} -returnCodes error -match glob -result {*instance 7: a unit cell has no device 'bias_p' (it holds m1, switch, cascode, keepalive, buf_n, buf_p, drv_n, drv_p)}

test record-instance-garbled "a garbled size of an instance fails" -body {
    record::read [instance_record record_instance_garbled_size.tcl [temporaryDirectory]]
} -returnCodes error -match glob -result {*instance 7: m1 has w = '4.5.5', not a positive number}

test record-instance-off-grid "an instance's width off the grid fails like a device's" -body {
    record::read [instance_record record_instance_off_grid.tcl [temporaryDirectory]]
} -returnCodes error -match glob -result {*unit 7's m1 has w = 4.551 um per finger, off the kit's 0.005 um grid}

test record-instance-twice "one unit's device sized twice fails" -body {
    set file [makeFile "[case_text record_other_sizes.tcl]\n[case_text record_instance_own_m1.tcl]\ninstance 7 m1 l 5\n" record_twice.tcl]
    record::read $file
} -returnCodes error -match glob -result {*instance 7: m1 is sized twice}

test record-instance-no-size "an instance with no size fails" -body {
    set file [makeFile "[case_text record_other_sizes.tcl]\ninstance 3 cascode\n" record_bare.tcl]
    record::read $file
} -returnCodes error -match glob -result {*instance 3: cascode is given no size}

test record-instance-leading-zero "a unit number with a leading zero fails" -body {
    set file [makeFile "[case_text record_other_sizes.tcl]\ninstance 07 m1 w 4.55\n" record_zero.tcl]
    record::read $file
} -returnCodes error -match glob -result {*instance '07' is not a unit cell of the array (1 ... 15)}



test record-command-own-unit "check-record lists a unit of its own size after the devices" -body {
    set output [exec tclsh [file join $::root bin nascent-sizer] check-record [instance_record record_instance_own_m1.tcl [temporaryDirectory]]]
    lindex [split $output \n] end
} -result {unit 7 m1    nfet_g5v0d10v5     w 4.55   l 4.35  nf 1}

test record-command-bad-instance "check-record fails on an instance of a device that a unit cell lacks" -body {
    exec tclsh [file join $::root bin nascent-sizer] check-record [instance_record record_instance_unknown_device.tcl [temporaryDirectory]]
} -returnCodes error -match glob -result {*a unit cell has no device 'bias_p'*}
cleanupTests
