# mash11 RTL in ngspice through d_cosim against the bit-exact model

source [file join $::root lib cosim.tcl]

set cosimwork [makeDirectory modulator_cosim_work]
set deck [file join $::root benches modulator_cosim.sp]
set library [file join $::root build cosim mash11.so]
set tone [modulator::tone 2048 13 119]

proc cosim_file {name text} {
    set path [file join $::cosimwork $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc cosim_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

test cosim-build "make cosim leaves the modulator library" -body {
    exec make -C $::root cosim 2>@1
    expr {[file size $library] > 0}
} -result 1

# The record is kept for the tests below, which fail with it if this run does not finish.
test cosim-tone "2048 samples of a tone through d_cosim agree with the model in all 15 outputs" -body {
    set vcd [cosim::run [file join $cosimwork tone] $deck $library $tone]
    set record [cosim::sample [cosim::read_vcd $vcd] [llength $tone]]
    set result [cosim::compare [cosim::expected $tone] $record]
    set codes [lsort -integer -unique [dict get $record codes]]
    list [dict get $result compared] [llength [lindex [dict get $record therm] 0]] \
        [lindex $codes 0] [lindex $codes end] [dict get $result mismatches]
} -result {2048 15 0 15 {}}

test cosim-flipped-bit "one flipped bit of the expected stream is reported with its sample" -body {
    set expected [cosim::expected $tone]
    set therm [dict get $expected therm]
    set word [lindex $therm 1233]
    lset word 8 [expr {![lindex $word 8]}]
    lset therm 1233 $word
    dict set expected therm $therm
    dict get [cosim::compare $expected $record] mismatches
} -match glob -result {{sample 1233 (pair 616, channel 1): D9 *, expected *}}

# The record must not match the model one pair out of step.
test cosim-shifted "the record against the model shifted by one pair differs" -body {
    set shifted [cosim::expected [list {*}[lrange $tone 2 end] {*}[lrange $tone 0 1]]]
    expr {[llength [dict get [cosim::compare $shifted $record] mismatches]] > 100}
} -result 1

test cosim-vcd-garbled "a VCD with a garbled line fails in the parser" -body {
    set lines [split [cosim_text $vcd] \n]
    set path [cosim_file garbled.vcd [join [lreplace $lines 200 200 "1 d9 ?"] \n]]
    cosim::read_vcd $path
} -returnCodes error -match glob -result {VCD *garbled.vcd line 201 cannot be read: '1 d9 ?'}

test cosim-vcd-cut-mid-line "a VCD cut off inside a line fails in the parser" -body {
    set text [cosim_text $vcd]
    set cut [string first "\n#" $text [expr {[string length $text] / 2}]]
    set path [cosim_file cut.vcd [string range $text 0 $cut+2]]
    cosim::sample [cosim::read_vcd $path] [llength $tone]
} -returnCodes error -match glob -result {VCD *cut.vcd line * goes back in time}

test cosim-vcd-short "a VCD that stops half way fails as a short record" -body {
    set lines [split [cosim_text $vcd] \n]
    set path [cosim_file short.vcd [join [lrange $lines 0 [expr {[llength $lines] / 2}]] \n]]
    cosim::sample [cosim::read_vcd $path] [llength $tone]
} -returnCodes error -match glob -result {the VCD ends at * ps, before sample 2047 at 10267500 ps}

test cosim-vcd-header "a VCD cut off inside its header fails" -body {
    set lines [split [cosim_text $vcd] \n]
    cosim::read_vcd [cosim_file header.vcd [join [lrange $lines 0 10] \n]]
} -returnCodes error -match glob -result {VCD *header.vcd ends inside its header}

test cosim-vcd-missing "a missing VCD fails" -body {
    cosim::read_vcd [file join $cosimwork no_such.vcd]
} -returnCodes error -match glob -result {VCD *no_such.vcd cannot be read}

test cosim-vcd-missing-node "a VCD without one thermometer bit fails" -body {
    set text [cosim_text $vcd]
    regsub -line {^\$var wire 1 (\S+) d9 \$end$} $text {$var wire 1 \1 other $end} text
    cosim::sample [cosim::read_vcd [cosim_file no_d9.vcd $text]] [llength $tone]
} -returnCodes error -result {the VCD has no record of node d9}

test cosim-vcd-stopped-clock "a VCD whose clock never rises fails on the bench timing" -body {
    set lines [split [cosim_text $vcd] \n]
    regexp -line {^\$var wire 1 (\S+) clk \$end$} [join $lines \n] -> id
    set first [lsearch -exact $lines 0$id]
    set kept [lmap line $lines {if {$line in [list 0$id 1$id]} continue else {set line}}]
    set kept [linsert $kept $first 0$id]
    cosim::sample [cosim::read_vcd [cosim_file stopped.vcd [join $kept \n]]] [llength $tone]
} -returnCodes error -result {sample 0 sees clk 0 and rst 0, so the record does not follow the bench timing}

test cosim-vcd-empty "an empty VCD fails" -body {
    cosim::read_vcd [cosim_file empty.vcd ""]
} -returnCodes error -match glob -result {VCD *empty.vcd ends inside its header}

test cosim-short-record "a record shorter than the expected stream fails" -body {
    set short [cosim::sample [cosim::read_vcd $vcd] 2046]
    cosim::compare [cosim::expected $tone] $short
} -returnCodes error -result {the record stream holds 2046 codes for 2048 samples}

test cosim-library-missing "a missing library fails before ngspice runs" -body {
    cosim::run [file join $cosimwork no_library] $deck [file join $cosimwork no_such.so] $tone
} -returnCodes error -match glob -result {the cosim library *no_such.so cannot be read}

test cosim-library-broken "a library that d_cosim cannot load fails from the ngspice log" -body {
    set broken [cosim_file broken.so "not a shared library\n"]
    cosim::run [file join $cosimwork broken_library] $deck $broken [lrange $tone 0 15]
} -returnCodes error -match glob -result {ngspice reported a problem in *broken_library: *}

test cosim-odd-samples "an odd number of samples fails" -body {
    cosim::write_stimulus [file join $cosimwork odd.txt] {16 17 18}
} -returnCodes error -result {the modulator takes samples in pairs, and 3 were given}

test cosim-no-samples "an empty sample list fails" -body {
    cosim::write_stimulus [file join $cosimwork empty.txt] {}
} -returnCodes error -result {the bench needs at least one pair of samples}

cleanupTests
