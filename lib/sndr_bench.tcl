# sndr bench: the DAC's 16 levels in ngspice, then the behavioural loop

source [file join [file dirname [file normalize [info script]]] loop.tcl]
source [file join [file dirname [file normalize [info script]]] ngspice.tcl]

namespace eval sndr_bench {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

# deck with the run's includes after its title
proc sndr_bench::deck {header netlist} {
    variable root
    set path [file join $root benches sndr_levels.sp]
    if {[catch {open $path r} channel]} {
        return -code error "bench deck $path cannot be read: $channel"
    }
    set lines [split [read $channel] \n]
    close $channel
    set text [lindex $lines 0]\n
    append text ".include \"$header\"\n.include \"$netlist\"\n"
    append text [join [lrange $lines 1 end] \n]
    return $text
}

# wrdata output, codes 0 ... 15 in order
proc sndr_bench::read_data {file} {
    if {![file exists $file]} {
        return -code error "ngspice wrote no $file, so the DC sweep gave no levels"
    }
    set channel [open $file r]
    set text [read $channel]
    close $channel
    set levels {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        if {[llength $line] != 2 || ![string is double -strict [lindex $line 0]]
                || ![string is double -strict [lindex $line 1]]
                || [string match -nocase "*n*" [lindex $line 1]]} {
            return -code error "$file, line $number: '$line' is not a code and a level"
        }
        lassign $line code level
        if {abs($code - [llength $levels]) > 1e-6} {
            return -code error "$file, line $number: code $code where [llength $levels] was expected"
        }
        lappend levels $level
    }
    if {[llength $levels] != 16} {
        return -code error "$file holds [llength $levels] levels, not 16"
    }
    return $levels
}

# levels in uA
proc sndr_bench::levels {header netlist dir {progress {}}} {
    foreach {what file} [list header $header netlist $netlist] {
        if {$file eq "" || ![file readable $file]} {
            return -code error "the bench's $what '$file' cannot be read"
        }
    }
    file mkdir $dir
    set channel [open [file join $dir sndr_levels.sp] w]
    puts -nonewline $channel [deck [file normalize $header] [file normalize $netlist]]
    close $channel
    file delete -force [file join $dir levels.data]
    if {[llength $progress]} {
        {*}$progress "ngspice: 16 codes in DC in $dir"
    }
    ngspice::batch $dir sndr_levels.sp sndr_levels.log
    read_data [file join $dir levels.data]
}

# levels, DIR/levels.txt and the loop
proc sndr_bench::run {header netlist dir {label ""} {progress {}}} {
    variable root
    set levels [levels $header $netlist $dir $progress]
    set deck [file join [file normalize $dir] sndr_levels.sp]
    if {[string first $root/ $deck] == 0} {
        set deck [string range $deck [string length $root/] end]
    }
    loop::write_levels [file join $dir levels.txt] $levels \
        "levels of the dac in uA, written by nascent-sizer loop bench from $deck\n$label"
    if {[llength $progress]} {
        {*}$progress "loop: codes through the 16 levels, spectrum and SNDR"
    }
    loop::run $levels
}
