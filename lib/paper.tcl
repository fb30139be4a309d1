# Readers of the rows copied from the interleaved delta-sigma DAC paper into tests/fixtures

namespace eval paper {
    variable fixtures [file join [file dirname [file dirname [file normalize [info script]]]] tests fixtures]
}

proc paper::lines {file} {
    if {![file readable $file]} {
        return -code error "paper fixture $file cannot be read"
    }
    set channel [open $file r]
    fconfigure $channel -encoding utf-8
    set text [read $channel]
    close $channel
    set lines {}
    foreach line [split $text \n] {
        if {[string trim $line] ne "" && ![string match "#*" $line]} {
            lappend lines $line
        }
    }
    return $lines
}

# A table's lines, from the default fixture where FILE_NAME's variable is empty. The variable is
# set to the file read, for the caller's messages.
proc paper::table_lines {file_name default caption header title} {
    variable fixtures
    upvar 1 $file_name file
    if {$file eq ""} {
        set file [file join $fixtures $default]
    }
    set lines [lines $file]
    if {![string match "*$caption*" [lindex $lines 0]] || ![string match "$header*" [lindex $lines 1]]} {
        return -code error "paper fixture $file: no $title caption and header"
    }
    return $lines
}

# Table II as {CASE CF0 CL0 CL1 C1}, C1 being 0, 1 or X
proc paper::table2 {{file ""}} {
    set lines [table_lines file paper_table2.txt "TABLE II:" "Case No." "Table II"]
    set rows {}
    foreach line [lrange $lines 2 end] {
        if {![regexp {^\s*(\d+)\s+([01])\s+([01])\s+([01])\s+([01X])\s*$} $line -> case cf0 cl0 cl1 c1]} {
            return -code error "paper fixture $file: cannot read the row '$line'"
        }
        if {$case != [llength $rows] || $case != $cf0 * 4 + $cl0 * 2 + $cl1} {
            return -code error "paper fixture $file: row '$line' is out of order"
        }
        lappend rows [list $case $cf0 $cl0 $cl1 $c1]
    }
    if {[llength $rows] != 8} {
        return -code error "paper fixture $file: Table II has [llength $rows] rows, not 8"
    }
    return $rows
}

proc paper::find {file text pattern what} {
    set values [lrange [regexp -inline -- $pattern $text] 1 end]
    if {![llength $values]} {
        return -code error "paper fixture $file: cannot find $what"
    }
    return $values
}

# The worked example of Appendix A as a dict:
#   modulus state x0 x1  unrolled {s0 c0 s1 c1}  la {xl cf0 s0 cl0 s1 cl1}  decoded {cf0 cl0 cl1 c1}
proc paper::appendix_a {{file ""}} {
    variable fixtures
    if {$file eq ""} {
        set file [file join $fixtures paper_appendix_a.txt]
    }
    set text [string map {"\u2212" -} [join [lines $file] " "]]
    if {![string match "*Numerical Example*" $text]} {
        return -code error "paper fixture $file: no Appendix A heading"
    }

    # the values before and after the point where the look-ahead order begins
    set split [string first "Now considering the LA-TIDSM" $text]
    if {$split < 0} {
        return -code error "paper fixture $file: cannot find where the look-ahead example begins"
    }
    set before [string range $text 0 $split-1]
    set after [string range $text $split end]

    lassign [find $file $text {values between 0 and\s+(\d+)} "the integrator's range"] top
    dict set result modulus [expr {$top + 1}]
    dict set result state [find $file $text {S1\(k-1\) = (\d+)} "S1(k-1)"]
    lassign [find $file $text {be (\d+) and (\d+) respectively} "the two inputs"] x0 x1
    dict set result x0 $x0
    dict set result x1 $x1
    foreach {name label} {s0 S0 c0 C0 s1 S1 c1 C1} {
        dict set result unrolled $name [find $file $before "$label\\(k\\) = (\\d+)" "the loop-unrolled $label"]
    }
    foreach {name label} {xl xL,LSB cf0 CF0 s0 S0 cl0 CL0 s1 S1 cl1 CL1} {
        dict set result la $name [find $file $after "$label\\(k\\) = (\\d+)" "the look-ahead $label"]
    }
    lassign [find $file $after {For CF0 = (\d), CL0 = (\d) and CL1 = (\d),\s+we get C1 = (\d)} "the decoded carry"] \
        cf0 cl0 cl1 c1
    dict set result decoded [dict create cf0 $cf0 cl0 $cl0 cl1 $cl1 c1 $c1]
    return $result
}

# Table I as a list of dicts: option order fs_ghz osr bits ideal_db loss_db effective_db filter_order
proc paper::table1 {{file ""}} {
    set lines [table_lines file paper_table1.txt "TABLE I:" "Option " "Table I"]
    set rows {}
    set number {(\d+(?:\.\d+)?)}
    foreach line [lrange $lines 4 end] {
        if {![regexp "^\\s*(\\d+)\\s+(\\d)\\s+$number/(\\d+)\\s+(\\d)\\s+$number\\s+$number\\s+$number\\s+(\\d)\\s*\$" \
                $line -> option order fs osr bits ideal loss effective filter]} {
            return -code error "paper fixture $file: cannot read the row '$line'"
        }
        if {$option != [llength $rows] + 1} {
            return -code error "paper fixture $file: row '$line' is out of order"
        }
        lappend rows [dict create option $option order $order fs_ghz $fs osr $osr bits $bits \
            ideal_db $ideal loss_db $loss effective_db $effective filter_order $filter]
    }
    if {[llength $rows] != 7} {
        return -code error "paper fixture $file: Table I has [llength $rows] rows, not 7"
    }
    return $rows
}
