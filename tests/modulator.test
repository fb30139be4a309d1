# Modulator model, Table II, Appendix A and the equivalence proofs

source [file join $::root lib modulator_report.tcl]

set cases [file join $::root tests cases]
set work [makeDirectory modulator_work]
set sizer [list tclsh [file join $::root bin nascent-sizer]]

# the post-decode as the reference text prints it, with no bar over CL0
proc printed_decode {cf0 cl0 cl1} {
    expr {($cf0 && $cl1) || ($cl0 && ($cf0 || $cl1))}
}

# enumeration

test enumeration-equal "the look-ahead stage equals the loop-unrolled one for q = 1 ... 6" -body {
    lmap q {1 2 3 4 5 6} {
        set enumeration [modulator::enumerate $q]
        list [dict get $enumeration cases] [dict get $enumeration differ]
    }
} -result {{8 0} {64 0} {512 0} {4096 0} {32768 0} {262144 0}}

test enumeration-printed-decode "the decode as printed differs in 2720 of 4096 cases, with a true counterexample" -body {
    set enumeration [modulator::enumerate 4 printed_decode]
    set first [dict get $enumeration first]
    set reference [modulator::unrolled_step 16 [dict get $first state] [dict get $first x0] [dict get $first x1]]
    list [dict get $enumeration differ] [dict get $enumeration cases] \
        [expr {[dict get $first la c1] != [dict get $reference c1]}] \
        [string match "S1(k-1) = *, x0 = *, x1 = * gives C1 * against *" [modulator::first_difference $enumeration]]
} -result {2720 4096 1 1}

test enumeration-bad-q "a width that is not a whole number from 1 to 8 fails" -body {
    list [catch {modulator::enumerate 0}] [catch {modulator::enumerate four}] [catch {modulator::enumerate 9}]
} -result {1 1 1}

test decode-bad-output "a decode that gives neither 0 nor 1 fails" -body {
    modulator::la_step 16 0 1 2 [list apply {{cf0 cl0 cl1} {return 2}}]
} -returnCodes error -match glob -result {*gave '2'*}

# Table II

test table2-paper "Table II from the enumeration equals the paper's, with X where no case occurs" -body {
    lassign [modulator::report_table2 4] text failures
    list $failures [lmap row [modulator::table2 [modulator::enumerate 4]] {lindex $row 4}]
} -result {{} {0 1 X 0 1 X 0 1}}

test table2-every-width "Table II is the same for q = 2 ... 6" -body {
    lsort -unique [lmap q {2 3 4 5 6} {modulator::table2 [modulator::enumerate $q]}]
} -result {{{0 0 0 0 0} {1 0 0 1 1} {2 0 1 0 X} {3 0 1 1 0} {4 1 0 0 1} {5 1 0 1 X} {6 1 1 0 0} {7 1 1 1 1}}}

# At q = 1 both inputs must be 1 for CF0, which leaves xL at 0, so CL1 cannot be 1 as well.
test table2-one-bit "at q = 1 case 7 never occurs" -body {
    lindex [modulator::table2 [modulator::enumerate 1]] 7
} -result {7 1 1 1 X}

test table2-both-carries "a key under which both carries occur fails" -body {
    set enumeration [modulator::enumerate 2]
    dict set enumeration carries {0 1 0} {0 1}
    modulator::table2 $enumeration
} -returnCodes error -match glob -result {*0 1 0 gives both carries*}

test table2-paper-differs "a paper row that differs from the enumeration is reported" -body {
    lindex [modulator::report_table2 4 [file join $cases paper_table2_wrong.txt]] 1
} -result {{case 4: C1 found 1, the paper gives 0}}

test table2-fixture-garbled "a garbled Table II row fails" -body {
    paper::table2 [file join $cases paper_table2_garbled.txt]
} -returnCodes error -match glob -result {*cannot read the row '5 1 O 1 X'}

test table2-fixture-short "a Table II with seven rows fails" -body {
    paper::table2 [file join $cases paper_table2_short.txt]
} -returnCodes error -match glob -result {*has 7 rows, not 8}

test table2-fixture-missing "a missing Table II fixture fails" -body {
    paper::table2 [file join $cases no_such_table.txt]
} -returnCodes error -match glob -result {*cannot be read}

# Appendix A

test appendix-a-paper "the decimal example reads from the paper and every value agrees" -body {
    set example [paper::appendix_a]
    list [dict get $example modulus] [dict get $example state] [dict get $example x0] [dict get $example x1] \
        [lindex [modulator::report_appendix_a] 1]
} -result {10 3 6 8 {}}

test appendix-a-binary "the binary counterpart gives CF0 0, CL0 0, CL1 1 and C1 1" -body {
    set step [modulator::la_step 16 3 6 8]
    list [dict get $step cf0] [dict get $step cl0] [dict get $step cl1] [dict get $step c1] \
        [dict get [modulator::unrolled_step 16 3 6 8] c1]
} -result {0 0 1 1 1}

test appendix-a-paper-differs "a paper value that differs from the model is reported" -body {
    lindex [modulator::report_appendix_a [file join $cases paper_appendix_a_wrong.txt]] 1
} -result {{modulus 10: loop-unrolled C1 is 1, the paper gives 0}}

test appendix-a-garbled "an example whose inputs cannot be read fails" -body {
    paper::appendix_a [file join $cases paper_appendix_a_garbled.txt]
} -returnCodes error -match glob -result {*cannot find the two inputs}

test appendix-a-printed-decode "the printed decode gets the decimal example wrong" -body {
    dict get [modulator::la_step 10 3 6 8 printed_decode] c1
} -result 0

# MASH model


test clamp-edges "inputs clamp to 16 ... 223" -body {
    lmap x {0 15 16 17 222 223 224 255} {modulator::clamp $x}
} -result {16 16 16 17 222 223 223 223}

test thermometer-codes "thermometer codes of 0, 1, 7 and 15" -body {
    lmap y {0 1 7 15} {join [modulator::thermometer $y] ""}
} -result {000000000000000 100000000000000 111111100000000 111111111111111}

test thermometer-range "codes outside 0 ... 15 have no thermometer code" -body {
    list [catch {modulator::thermometer -1}] [catch {modulator::thermometer 16}] [catch {modulator::thermometer x}]
} -result {1 1 1}

# 16 y(n) = x(n) - S2(n) + 2 S2(n-1) - S2(n-2), so over any record from reset the sums differ by
# S2(N-2) - S2(N-1), at most 15. A wrong sign on C2' or a dropped carry is far outside that.
test mash-sum "16 times the sum of the codes lies within 15 of the sum of the clamped inputs" -body {
    set samples [modulator::tone 4096 13 119]
    set codes [modulator::mash $samples]
    set inputs [tcl::mathop::+ {*}[lmap x $samples {modulator::clamp $x}]]
    set error [expr {16 * [tcl::mathop::+ {*}$codes] - $inputs}]
    list [llength $codes] [expr {abs($error) <= 15}]
} -result {4096 1}

test mash-full-scale-sine "a full-scale 8-bit sine stays in 0 ... 15 and reaches both ends" -body {
    set samples [modulator::tone 4096 13 127.5 127.5]
    set codes [modulator::mash $samples]
    list [tcl::mathfunc::min {*}$codes] [tcl::mathfunc::max {*}$codes]
} -result {0 15}

test mash-unclamped "without the clamp a full-scale sine leaves 0 ... 15 and the model says so" -setup {
    rename modulator::clamp saved_clamp
    proc modulator::clamp {x} {return $x}
} -body {
    set samples [modulator::tone 4096 13 127.5 127.5]
    modulator::mash $samples
} -cleanup {
    rename modulator::clamp {}
    rename saved_clamp modulator::clamp
} -returnCodes error -match glob -result {output code * lies outside 0 ... 15}

test mash-from-split "a record run in two halves with the state carried over equals the whole run" -body {
    set samples [modulator::tone 1024 37 110]
    set first [modulator::mash_from {0 0 0} [lrange $samples 0 511]]
    set second [modulator::mash_from [dict get $first state] [lrange $samples 512 end]]
    expr {[concat [dict get $first codes] [dict get $second codes]] eq [modulator::mash $samples]}
} -result 1

test mash-from-bad-state "a state outside the integrators' range or of the wrong length fails" -body {
    list [catch {modulator::mash_from {16 0 0} {16 16}} one] [catch {modulator::mash_from {0 0} {16 16}} two] \
        [catch {modulator::mash_from {0 0 2} {16 16}}] [string match "*outside 0 ... 15*" $one] \
        [string match "*not three values*" $two]
} -result {1 1 1 1 1}

test mash-odd-count "an odd number of samples fails" -body {
    modulator::mash {100 100 100}
} -returnCodes error -match glob -result {*in pairs*}

test mash-bad-sample "a sample that is not an 8-bit value fails" -body {
    list [catch {modulator::mash {100 256}}] [catch {modulator::mash {-1 100}}] [catch {modulator::mash {100 x}}]
} -result {1 1 1}

# Yosys proofs

test formal-stage-and-mash "Yosys proves the stage at q = 4 and the MASH by induction" -body {
    list [formal::prove_stage [file join $work formal] 4] [string match "MASH 1-1: * matched signals equal by induction" \
        [formal::prove_mash [file join $work formal]]]
} -result {{stage at q = 4: equal for every input and state} 1}

test formal-printed-decode "Yosys finds the printed decode unequal in the stage and in the MASH" -setup {
    set saved $formal::rtl
    set formal::rtl [file join $work rtl_printed]
    file mkdir $formal::rtl
    foreach file [glob [file join $saved *.v]] {
        file copy -force $file $formal::rtl
    }
    set path [file join $formal::rtl la_tidsm_step.v]
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set changed [string map {"(~cl0 & (cf0 | cl1))" "(cl0 & (cf0 | cl1))"} $text]
    set channel [open $path w]
    puts -nonewline $channel $changed
    close $channel
} -body {
    list [expr {$changed ne $text}] \
        [catch {formal::prove_stage [file join $work formal_printed] 4} stage] [string match "*model found: FAIL!*" $stage] \
        [catch {formal::prove_mash [file join $work formal_printed]} mash] [string match "*Unproven*" $mash]
} -cleanup {
    set formal::rtl $saved
} -result {1 1 1 1 1}

test formal-undecided "a Yosys run that does not state its proof fails" -body {
    formal::yosys [file join $work formal_undecided] nothing "read_verilog [file join $formal::rtl la_tidsm_step.v]\nprep\n" \
        "SAT proof finished - no model found: SUCCESS!"
} -returnCodes error -match glob -result {proof nothing did not say*}

test formal-no-yosys "a missing yosys fails" -setup {
    set path $::env(PATH)
    set ::env(PATH) [file join $work empty]
    array unset ::auto_execs
} -body {
    formal::prove_stage [file join $work formal_no_yosys] 4
} -cleanup {
    set ::env(PATH) $path
    array unset ::auto_execs
} -returnCodes error -result {yosys is not on PATH}

test formal-missing-rtl "a missing RTL file fails" -setup {
    set saved $formal::rtl
    set formal::rtl [file join $work no_rtl]
} -body {
    formal::prove_mash [file join $work formal_missing]
} -cleanup {
    set formal::rtl $saved
} -returnCodes error -match glob -result {RTL file * cannot be read}

# commands

test command-equivalence "modulator equivalence passes on the design" -body {
    set output [exec {*}$sizer modulator equivalence --work [file join $work command_equivalence]]
    list [llength [regexp -all -inline -line {^enumeration .* 0 differ$} $output]] \
        [llength [regexp -all -inline -line {^formal .*equal} $output]] [lindex [split $output \n] end]
} -result {6 7 {equivalence: passed}}

test command-table2-paper-differs "modulator table2 exits 1 when the paper's row differs" -body {
    list [catch {exec {*}$sizer modulator table2 --paper [file join $cases paper_table2_wrong.txt]} output] \
        [string match "*case 4: C1 found 1, the paper gives 0*" $output] [string match "*table2 FAILED*" $output]
} -result {1 1 1}

test command-table2-bad-q "modulator table2 refuses a width of 0" -body {
    list [catch {exec {*}$sizer modulator table2 --q 0} output] [string match "*q must be a whole number*" $output]
} -result {1 1}

test command-appendix-a-missing "modulator appendix-a refuses a missing fixture" -body {
    list [catch {exec {*}$sizer modulator appendix-a --paper [file join $cases no_such_example.txt]} output] \
        [string match "*cannot be read*" $output]
} -result {1 1}

test command-unknown "an unknown modulator command fails" -body {
    list [catch {exec {*}$sizer modulator tables} output] [string match "*unknown modulator command 'tables'*" $output]
} -result {1 1}

test command-help "every modulator command answers --help" -body {
    lmap command {table2 appendix-a equivalence} {
        string match "usage: nascent-sizer modulator $command*" [exec {*}$sizer modulator $command --help]
    }
} -result {1 1 1}

cleanupTests
