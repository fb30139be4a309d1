# The operating conditions: their file, the record's line, the benches' include and the search for literals

source [file join $::root lib conditions.tcl]
source [file join $::root lib dac netlist.tcl]
source [file join $::root tests records.tcl]

set work [makeDirectory conditions_work]
set cases [file join $::root tests cases conditions]
set design [conditions::read]

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc write_text {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# the file

test conditions-read "the design's conditions read in their units and in SI" -body {
    list $design [conditions::params $design]
} -result {{unit_current_ua 20 load_ohm 1000 load_ff 200 sample_rate_mhz 200} {.param iunit=2e-05 rload=1000 cload=2e-13 tsample=5e-09
}}

foreach {name message} {
    missing_key {*'load_ff' is missing}
    unknown_key {*unknown key 'supply_v'}
    twice {*'unit_current_ua' is given twice}
    zero {*'load_ohm' is '0', not a positive number}
    garbled {*is not a key and one value}
    not_number {*'unit_current_ua' is '2O', not a positive number}
} {
    test conditions-$name "conditions $name fail" -body [list conditions::read [file join $cases $name.tcl]] \
        -returnCodes error -match glob -result $message
}

test conditions-missing-file "a conditions file that is not there fails" -body {
    conditions::read [file join $cases no_such.tcl]
} -returnCodes error -match glob -result {*cannot be read}

# the record's line

test conditions-record "the record carries the conditions it was sized for" -body {
    dict get [record::read [file join $::root design sizing.tcl]] conditions
} -result $design

test conditions-record-missing "a record without its conditions line fails" -body {
    set text [regsub -line {^conditions .*$} [read_text [file join $::root design sizing.tcl]] ""]
    record::parse $text no_conditions
} -returnCodes error -result {sizing record no_conditions: has no 'conditions' line}

test conditions-record-garbled "a conditions line without the sample rate fails" -body {
    set text [regsub -line {^conditions .*$} [read_text [file join $::root design sizing.tcl]] \
        "conditions unit_current_ua 20 load_ohm 1000 load_ff 200"]
    record::parse $text short
} -returnCodes error -match glob -result {*'sample_rate_mhz' is missing}

test conditions-record-twice "a record with two conditions lines fails" -body {
    record::read [record_with [file join $::root design sizing.tcl] \
        "conditions unit_current_ua 40 load_ohm 500 load_ff 150 sample_rate_mhz 200\n" $::work twice.tcl]
} -returnCodes error -match glob -result {*the conditions are given twice}

# the include the netlister writes, in SI for the benches' .param braces
test conditions-spice "the netlister writes the record's conditions as .param lines" -body {
    set text [regsub -line {^conditions .*$} [read_text [file join $::root design sizing.tcl]] \
        "conditions unit_current_ua 40 load_ohm 500 load_ff 150 sample_rate_mhz 250"]
    set record [makeFile $text respin_record.tcl $work]
    netlist::write $record [file join $work spice]
    lindex [split [read_text [file join $work spice conditions.spice]] \n] 1
} -result {.param iunit=4e-05 rload=500 cload=1.5e-13 tsample=4e-09}

# literals of the conditions in the code

# every file under FOLDER, its subfolders too
proc files_under {folder} {
    set files [lsort [glob -nocomplain -type f -directory $folder *]]
    foreach sub [lsort [glob -nocomplain -type d -directory $folder *]] {
        lappend files {*}[files_under $sub]
    }
    return $files
}

# The DAC's code: lib with its subfolders, benches and layout. The bandgap's own code in lib/bgr is
# left out, because the conditions are the DAC's specification's and the bandgap takes its
# conditions from its own limits file, so a 1 kohm there (the trim pins' driver) is no DAC load.
proc code_files {root} {
    set files {}
    foreach folder {lib benches layout} {
        lappend files {*}[lsearch -all -inline -not -glob [files_under [file join $root $folder]] [file join $root lib bgr *]]
    }
    return $files
}

test conditions-no-literals "no file of lib, benches or layout spells out the operating conditions" -body {
    set hits [conditions::literals $design [code_files $::root]]
    foreach hit $hits {
        puts "literal: $hit"
    }
    llength $hits
} -result 0

# a copy of the three folders with TEXT put in at the end of FILE
proc planted {name file text} {
    set copy [file join $::work $name]
    file delete -force $copy
    foreach folder {lib benches layout} {
        file mkdir $copy
        file copy [file join $::root $folder] [file join $copy $folder]
    }
    set path [file join $copy $file]
    write_text $path "[read_text $path]$text\n"
    lmap hit [conditions::literals $::design [code_files $copy]] {
        list [file tail [lindex $hit 0]] [lindex $hit 2] [lindex $hit 3]
    }
}

foreach {name file text what} {
    bench_current  benches/fullscale.sp {IREF AVDD IREF 20u}           "unit current"
    bench_load     benches/static.sp    {RP AVDD OUTP 1k}              "load resistance"
    bench_cap      benches/settle.sp    {CP OUTP 0 200f}               "load capacitance"
    bench_bare     benches/rout.sp      {RN AVDD OUTN 1000}            "load resistance"
    bench_si       benches/oxide.sp     {CN OUTN 0 2e-13}              "load capacitance"
    tcl_current    lib/dac/handcalc.tcl     {    expr {15 * 20.0 * $ratio}} "unit current"
    tcl_ua         lib/dac/sizer.tcl    {proc x {{iref_ua 20.0}} {}}   "unit current"
    tcl_si_current lib/dac/stage.tcl    {    variable unit 2e-05}       "unit current"
    tcl_load       lib/dac/stage.tcl    {    variable load_ohm 1000.0}  "load resistance"
    tcl_cap        lib/dac/stage.tcl    {    variable load_farad 200e-15} "load capacitance"
    tcl_rate       lib/loop.tcl         {    variable fs 200e6}         "sample rate"
    comment_load   layout/dac.tcl       {# the 1 kohm loads}           "load resistance"
    comment_rate   layout/common.tcl    {# at 200 MS/s}                "sample rate"
} {
    test conditions-plant-$name "a planted literal in $file is found" -body [list planted $name $file $text] \
        -result [list [list [file tail $file] $what [string trim $text]]]
}

# values next to the conditions, and the same digits in other roles, are not literals of them
test conditions-near-values "values just beside the conditions pass" -body {
    planted near benches/fullscale.sp "IREF AVDD IREF 21u\nRP AVDD OUTP 1.5k\nCP OUTP 0 150f\n* at 250 MS/s\n* 20 units, 1000 draws, K 1 V 1\nlet x = y * 1e3"
} -result {}

test conditions-other-values "the patterns follow the conditions they are made from" -body {
    set other [dict create unit_current_ua 40 load_ohm 500 load_ff 150 sample_rate_mhz 250]
    set lines {"IREF AVDD IREF 40u" "IREF AVDD IREF 20u" "RP AVDD OUTP 500" "RP AVDD OUTP 500 ohm" "CP OUTP 0 150f" "* 250 MS/s" "x 4e-05"}
    set file [makeFile [join $lines \n] other_values.sp $work]
    lmap hit [conditions::literals $other [list $file]] {lindex $hit 1}
} -result {1 3 4 5 6 7}

test conditions-unreadable "a file that cannot be read fails the search" -body {
    conditions::literals $design [list [file join $work no_such.sp]]
} -returnCodes error -match glob -result {*cannot be read}
