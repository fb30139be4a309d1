# mash11 RTL in Icarus against the bit-exact model

source [file join $::root lib cosim.tcl]

set rtlwork [makeDirectory modulator_rtl_work]
set testbench [file join $::root tests cases mash11_tb.v]
set rtl [lmap name {mash11 tidsm_stage la_tidsm_step unrolled_tidsm_step} {file join $::root rtl $name.v}]
set simulation [file join $rtlwork mash11_tb.vvp]

proc rtl_case {name} {
    file join $::root tests cases $name
}

# samples of a pair file, in time order
proc rtl_read_pairs {path} {
    if {![file readable $path]} {
        return -code error "input file $path cannot be read"
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel
    set samples {}
    set number 0
    foreach line $lines {
        incr number
        if {[regexp {^\s*(#|$)} $line]} {
            continue
        }
        if {![regexp {^\s*(\d+)\s+(\d+)\s*$} $line -> x0 x1] || $x0 > 255 || $x1 > 255} {
            return -code error "$path line $number is not a pair of 8-bit values: '$line'"
        }
        lappend samples [scan $x0 %d] [scan $x1 %d]
    }
    return $samples
}

proc rtl_write_pairs {path samples} {
    set channel [open $path w]
    foreach {x0 x1} $samples {
        puts $channel "$x0 $x1"
    }
    close $channel
}

# The testbench's output in the form cosim::sample returns. Every line must be a pair line in
# order or the closing "done N" and vvp's note of the $finish.
proc rtl_record {text} {
    set codes {}
    set therm {}
    set pairs 0
    set done ""
    foreach line [split [string trim $text] \n] {
        if {$done ne ""} {
            # vvp reports the $finish on its own line
            if {[regexp {^.*: \$finish called at \d+ \(\w+\)$} $line]} {
                continue
            }
            return -code error "testbench printed '$line' after its last line"
        }
        if {[regexp {^(\d+) (-?\d+) (-?\d+) ([01]{15}) ([01]{15})$} $line -> pair y0 y1 high low]} {
            if {$pair != $pairs} {
                return -code error "testbench printed pair $pair where pair $pairs was due"
            }
            lappend codes $y0 $y1
            foreach word [list $high $low] {
                lappend therm [lreverse [split $word ""]]
            }
            incr pairs
        } elseif {[regexp {^done (\d+)$} $line -> done]} {
            if {$done != $pairs} {
                return -code error "testbench counted $done pairs and printed $pairs"
            }
        } else {
            return -code error "testbench output cannot be read: '$line'"
        }
    }
    if {$done eq ""} {
        return -code error "testbench output ends without its 'done' line"
    }
    dict create count [llength $codes] codes $codes therm $therm
}

proc rtl_run {inputs} {
    if {![file exists $::simulation]} {
        return -code error "testbench $::simulation is not compiled"
    }
    rtl_record [exec vvp -n $::simulation +inputs=$inputs 2>@1]
}

proc rtl_codes_outside {record} {
    lmap y [dict get $record codes] {if {$y < 0 || $y > 15} {set y} else continue}
}


test rtl-compile "the testbench and the four RTL files compile in Icarus" -body {
    file delete $simulation
    exec iverilog -g2012 -o $simulation -s mash11_tb $testbench {*}$rtl 2>@1
    file exists $simulation
} -result 1

test rtl-edge-inputs "0, 15, 16, 223, 224 and 255 held and mixed: codes in 0 ... 15, RTL = model" -body {
    set samples [rtl_read_pairs [rtl_case mash11_edges.txt]]
    set record [rtl_run [rtl_case mash11_edges.txt]]
    set result [cosim::compare [cosim::expected $samples] $record]
    list [dict get $result compared] [rtl_codes_outside $record] [dict get $result mismatches]
} -result {180 {} {}}

# Without the clamp this sine gives codes from -1 to 17.
test rtl-full-scale-sine "R7: a full-scale sine keeps the codes in 0 ... 15, RTL = model" -body {
    set samples [modulator::tone 4096 13 127.5 127.5]
    rtl_write_pairs [file join $rtlwork sine.txt] $samples
    set record [rtl_run [file join $rtlwork sine.txt]]
    set result [cosim::compare [cosim::expected $samples] $record]
    list [tcl::mathfunc::min {*}$samples] [tcl::mathfunc::max {*}$samples] \
        [dict get $result compared] [rtl_codes_outside $record] [dict get $result mismatches]
} -result {0 255 4096 {} {}}

# The decode as the reference text prints it, without the bar over CL0, must show up.
test rtl-wrong-decode "the comparison catches a model with the wrong post-decode" -body {
    set samples [modulator::tone 4096 13 127.5 127.5]
    rtl_write_pairs [file join $rtlwork sine_decode.txt] $samples
    set record [rtl_run [file join $rtlwork sine_decode.txt]]
    set decode {apply {{cf0 cl0 cl1} {expr {($cf0 && $cl1) || ($cl0 && ($cf0 || $cl1))}}}}
    set codes [modulator::mash $samples $decode]
    set wrong [dict create codes $codes therm [lmap y $codes {modulator::thermometer $y}]]
    expr {[llength [dict get [cosim::compare $wrong $record] mismatches]] > 100}
} -result 1

test rtl-short-pair "an input line with one sample stops the testbench" -body {
    rtl_run [rtl_case mash11_short_pair.txt]
} -returnCodes error -match glob -result {*mash11_short_pair.txt line 3 is not a pair of 8-bit values*}

test rtl-out-of-range "an input above 255 stops the testbench" -body {
    rtl_run [rtl_case mash11_out_of_range.txt]
} -returnCodes error -match glob -result {*mash11_out_of_range.txt line 3 is not a pair of 8-bit values*}

test rtl-missing-input "a missing input file stops the testbench" -body {
    rtl_run [file join $rtlwork no_such_pairs.txt]
} -returnCodes error -match glob -result {*cannot open input file*}

test rtl-output-garbled "testbench output with a garbled line fails" -body {
    rtl_record "0 1 1 000000000000001 000000000000001\n1 1 1 00000000000001 000000000000001\ndone 2"
} -returnCodes error -result {testbench output cannot be read: '1 1 1 00000000000001 000000000000001'}

test rtl-output-cut "testbench output without its last line fails" -body {
    rtl_record "0 1 1 000000000000001 000000000000001"
} -returnCodes error -result {testbench output ends without its 'done' line}

cleanupTests
