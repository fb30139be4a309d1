# The modulator against the paper's Table II and Appendix A, and against the loop-unrolled reference

set here [file dirname [file normalize [info script]]]
source [file join $here modulator.tcl]
source [file join $here paper.tcl]
source [file join $here formal.tcl]
unset here

# Each report returns {TEXT FAILURES}, the lines to print and the reasons it fails.

proc modulator::first_difference {enumeration} {
    set first [dict get $enumeration first]
    set names {}
    foreach name {s0 s1 c0 c1} {
        set la [dict get $first la $name]
        set unrolled [dict get $first unrolled $name]
        if {$la != $unrolled} {
            lappend names "[string toupper $name] $la against $unrolled"
        }
    }
    format "S1(k-1) = %d, x0 = %d, x1 = %d gives %s" \
        [dict get $first state] [dict get $first x0] [dict get $first x1] [join $names ", "]
}

proc modulator::report_table2 {q {paperfile ""}} {
    set enumeration [enumerate $q]
    set failures {}
    if {[catch {table2 $enumeration} ours]} {
        return [list "" [list $ours]]
    }
    set theirs [paper::table2 $paperfile]
    set lines [list "Table II from every input pair and state at q = $q ([dict get $enumeration cases] cases)" ""]
    lappend lines [format "%-5s %-4s %-4s %-4s %8s  %-8s %-8s %-8s" case CF0 CL0 CL1 cases "C1 found" "C1 paper" "C1 decode"]
    foreach row $ours paperrow $theirs {
        lassign $row case cf0 cl0 cl1 found
        set count [dict get $enumeration counts [list $cf0 $cl0 $cl1]]
        set decoded [decode $cf0 $cl0 $cl1]
        lappend lines [format "%-5s %-4s %-4s %-4s %8d  %-8s %-8s %-8s" $case $cf0 $cl0 $cl1 $count $found [lindex $paperrow 4] $decoded]
        if {$found ne [lindex $paperrow 4]} {
            lappend failures "case $case: C1 found $found, the paper gives [lindex $paperrow 4]"
        }
        if {$found ne "X" && $decoded != $found} {
            lappend failures "case $case: the decode gives $decoded where C1 is $found"
        }
    }
    list [join $lines \n] $failures
}

proc modulator::example_lines {modulus state x0 x1 paper} {
    set unrolled [unrolled_step $modulus $state $x0 $x1]
    set la [la_step $modulus $state $x0 $x1]
    set lines {}
    set failures {}
    lappend lines [format "%-14s %-11s %-6s %-6s" order value model paper]
    foreach {order values names} [list \
        loop-unrolled $unrolled {s0 S0 c0 C0 s1 S1 c1 C1} \
        look-ahead $la {xl xL cf0 CF0 s0 S0 cl0 CL0 s1 S1 cl1 CL1 c1 "C1 decoded"}] {
        set key [expr {$order eq "loop-unrolled" ? "unrolled" : "la"}]
        foreach {name label} $names {
            set model [dict get $values $name]
            if {$paper eq ""} {
                set printed -
            } elseif {$name eq "c1" && $key eq "la"} {
                set printed [dict get $paper decoded c1]
            } else {
                set printed [dict get $paper $key $name]
            }
            lappend lines [format "%-14s %-11s %-6s %-6s" $order $label $model $printed]
            if {$printed ne "-" && $model != $printed} {
                lappend failures "modulus $modulus: $order $label is $model, the paper gives $printed"
            }
        }
    }
    if {[dict get $la c1] != [dict get $unrolled c1]} {
        lappend failures "modulus $modulus: the decoded C1 [dict get $la c1] differs from the loop-unrolled C1 [dict get $unrolled c1]"
    }
    list $lines $failures $la
}

# the decimal example as printed, and its binary counterpart at q = 4 against Table II
proc modulator::report_appendix_a {{paperfile ""} {tablefile ""}} {
    set example [paper::appendix_a $paperfile]
    lassign [lmap name {modulus state x0 x1} {dict get $example $name}] modulus state x0 x1
    set lines [list "Appendix A in decimal (modulus $modulus): S1(k-1) = $state, x0 = $x0, x1 = $x1" ""]
    lassign [example_lines $modulus $state $x0 $x1 $example] body failures la
    lappend lines {*}$body
    foreach name {cf0 cl0 cl1} {
        if {[dict get $la $name] != [dict get $example decoded $name]} {
            lappend failures "decimal: [string toupper $name] is [dict get $la $name], the paper decodes from [dict get $example decoded $name]"
        }
    }

    lappend lines "" "Binary counterpart at q = 4 (modulus 16): S1(k-1) = $state, x0 = $x0, x1 = $x1" ""
    lassign [example_lines 16 $state $x0 $x1 ""] body binary la
    lappend lines {*}$body
    lappend failures {*}$binary
    set key [expr {[dict get $la cf0] * 4 + [dict get $la cl0] * 2 + [dict get $la cl1]}]
    set row [lindex [paper::table2 $tablefile] $key]
    lappend lines "" "Table II, case $key (CF0 [lindex $row 1], CL0 [lindex $row 2], CL1 [lindex $row 3]) gives C1 = [lindex $row 4]"
    if {[lindex $row 4] ne [dict get $la c1]} {
        lappend failures "binary: Table II case $key gives C1 [lindex $row 4], the decode gives [dict get $la c1]"
    }
    list [join $lines \n] $failures
}

# Tcl enumeration at q = 1 ... 6, then the Yosys proofs of each stage width and of the MASH
proc modulator::report_equivalence {workdir {progress ""}} {
    set lines {}
    set failures {}
    foreach q {1 2 3 4 5 6} {
        set enumeration [enumerate $q]
        set cases [dict get $enumeration cases]
        set differ [dict get $enumeration differ]
        set line [format "enumeration  q = %d  %6d cases  %6d differ" $q $cases $differ]
        if {$differ} {
            lappend failures "enumeration at q = $q: $differ of $cases cases differ, first where [first_difference $enumeration]"
        }
        lappend lines $line
        if {$progress ne ""} {
            {*}$progress $line
        }
    }
    set proofs {}
    foreach q {1 2 3 4 5 6} {
        lappend proofs "stage at q = $q" [list formal::prove_stage $workdir $q]
    }
    lappend proofs "MASH 1-1" [list formal::prove_mash $workdir]
    foreach {name proof} $proofs {
        if {[catch $proof result]} {
            lappend failures $result
            set line "formal       $name: failed"
        } else {
            set line "formal       $result"
        }
        lappend lines $line
        if {$progress ne ""} {
            {*}$progress $line
        }
    }
    list [join $lines \n] $failures
}
