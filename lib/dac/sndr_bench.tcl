# sndr bench: the DAC's 16 levels in ngspice, then the behavioural loop

source [file join [file dirname [file normalize [info script]]] .. loop.tcl]
source [file join [file dirname [file normalize [info script]]] .. spice.tcl]
source [file join [file dirname [file normalize [info script]]] .. rst.tcl]

namespace eval sndr_bench {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
}

# deck with the run's includes after its title
proc sndr_bench::deck {header netlist} {
    variable root
    set lines [split [spice::bench_text [file join $root benches sndr_levels.sp]] \n]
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

# One fresh mismatch draw of the 16 codes at CORNER: its _mm section with SEED, then INCLUDES (the
# cells and the nodeset), in a batch session in DIR. Returns a dict: seed, and levels (uA) and the
# rails guard's verdict, or failed with the message and outside 1 when the guard refused the point.
proc sndr_bench::draw {corner seed includes dir} {
    variable root
    lassign [spice::split_bench [file join $root benches sndr_levels.sp]] circuit commands
    set deck [spice::bench_deck $circuit [kit::header $corner 1 $seed] $includes]
    file delete -force [file join $dir levels.data]
    set name "[dict get $corner name] seed $seed"
    set code [catch {
        set handle [ngspice::open_session $name $dir $deck]
        try {
            set lines [ngspice::ask $handle $commands]
        } finally {
            ngspice::close_session $handle
        }
    } message]
    if {$code} {
        return [dict create seed $seed failed $message outside [string match "*rails guard: outside:*" $message]]
    }
    set verdict [lsearch -inline -glob $lines "rails guard: *"]
    if {$verdict eq ""} {
        return [dict create seed $seed failed "the run printed no verdict of the rails guard" outside 0]
    }
    if {[catch {read_data [file join $dir levels.data]} levels]} {
        return [dict create seed $seed failed $levels outside 0]
    }
    dict create seed $seed levels $levels rails [string range $verdict [string length "rails guard: "] end]
}

# FIRST ... FIRST + COUNT - 1 as seeds of fresh draws at CORNER, JOBS at a time, each in its own
# folder under WORKDIR. Returns one draw's dict per seed, in seed order.
proc sndr_bench::draws {corner first count includes workdir jobs {progress {}}} {
    set tasks {}
    for {set seed $first} {$seed < $first + $count} {incr seed} {
        dict set tasks $seed [list apply {{corner seed includes dir progress} {
            set result [sndr_bench::draw $corner $seed $includes $dir]
            if {[llength $progress]} {
                {*}$progress "draws: seed $seed [expr {[dict exists $result failed] ? "failed" : "done"}]"
            }
            return $result
        }} $corner $seed $includes [file join $workdir seed$seed] $progress]
    }
    set results [ngspice::parallel_batch $tasks $jobs]
    lmap seed [lsort -integer [dict keys $results]] {dict get $results $seed}
}

# a table of the draws, the message of each that failed, and the count of those that failed
proc sndr_bench::draws_report {corner draws} {
    set rows {}
    set messages {}
    set outside 0
    set failed 0
    foreach draw $draws {
        set seed [dict get $draw seed]
        if {[dict exists $draw failed]} {
            incr failed
            incr outside [dict get $draw outside]
            set guard [expr {[dict get $draw outside] ? "outside" : "failed"}]
            lappend rows [dict create seed $seed zero "" full "" guard $guard]
            lappend messages "seed $seed: [dict get $draw failed]"
        } else {
            set levels [dict get $draw levels]
            lappend rows [dict create seed $seed zero [format %.3f [lindex $levels 0]] \
                full [format %.3f [lindex $levels 15]] guard [string trimright [lindex [dict get $draw rails] 0] :]]
        }
    }
    set table [rst::table {
        seed  Seed           %s
        zero  "Code 0 (uA)"  %s
        full  "Code 15 (uA)" %s
        guard "Rails guard"  %s
    } $rows]
    set summary [format "%s: %d of %d draws outside the rails, %d failed otherwise" \
        [dict get $corner name] $outside [llength $draws] [expr {$failed - $outside}]]
    list [join [list $table {*}$messages $summary] \n] $failed
}
