# iref bench: the trim search at 27 C and 3.3 V, then IREF with the code found

source [file join [file dirname [file dirname [file normalize [info script]]]] spice.tcl]
source [file join [file dirname [file normalize [info script]]] resistor.tcl]

package require sha1

namespace eval bgr::iref {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable limits [file join $root signoff bgr.limits.toml]
    variable row iref_trimmed

    # The search at 27 C and 3.3 V depends on the netlist, the models and the draw alone, so every
    # temperature of one corner or sample would run it again. Its result is kept under the hash of
    # its deck's every input but the header's comment lines; NASCENT_IREF_CACHE or this folder.
    variable cache [file join $root build bgr iref_search]

    # the production trim
    variable trim_temp 27
    variable trim_vdd 3.3
    variable bits 6

    # the output pin (V), the trim pins' driver (ohm), the supply ramp and the slots (s)
    variable hold 1.2
    variable driver 1k
    variable ramp 1e-6
    variable power_up 50e-6
    variable slot 5e-6
    variable edge 10e-9

    # IREF must lie within settle_pct of its reading at the slot's end from settle_share of every
    # slot on
    variable settle_pct 0.1
    variable settle_share 0.5
    # share of the row's centre under which the core has not started
    variable start_share 0.1
    # the curve's reading at the code found against a fresh power-up with that code (% of the centre)
    variable agree_pct 0.1
}

proc bgr::iref::read_text {path what} {
    if {$path eq "" || ![file isfile $path] || ![file readable $path]} {
        return -code error "the bench's $what '$path' cannot be read"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc bgr::iref::write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# centre of the limits file's iref_trimmed row (uA)
proc bgr::iref::centre {limitsfile} {
    variable row
    set spec [spice::spec $limitsfile $row]
    foreach key {min max} {
        if {![dict exists $spec $key] || ![string is double -strict [dict get $spec $key]]} {
            return -code error "limits file $limitsfile: the row $row has no number for $key"
        }
    }
    expr {([dict get $spec min] + [dict get $spec max]) / 2.0}
}

# Temperature, supply, process and resistor and capacitor corners of a run's header, read from its
# .temp, .param vdd and the kit's parameter files that it includes.
proc bgr::iref::conditions {text where} {
    set result {}
    foreach {key card pattern} {
        temp .temp {^\s*\.temp\s+(\S+)\s*$}
        vdd ".param vdd" {^\s*\.param\s+vdd\s*=\s*(\S+)\s*$}
    } {
        set found [regexp -all -inline -line -nocase $pattern $text]
        if {[llength $found] != 2} {
            return -code error "header $where has [expr {[llength $found] / 2}] $card lines, not one"
        }
        set value [lindex $found 1]
        if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
            return -code error "header $where sets $key to '$value', not a number"
        }
        dict set result $key $value
    }
    if {[dict get $result vdd] <= 0} {
        return -code error "header $where sets vdd to [dict get $result vdd] V"
    }
    foreach {key kind} {process fet res res cap cap} {
        set names [lsort -unique [lmap {whole name} [regexp -all -inline "parameters_${kind}_(\\w+)\\.spice" $text] {set name}]]
        if {[llength $names] != 1} {
            return -code error "header $where includes [llength $names] of the kit's parameters_${kind}_*.spice files, so its $key corner is not known"
        }
        dict set result $key [lindex $names 0]
    }
    return $result
}

# the header at TEMP and VDD, with the rest, the models, the seed and the mismatch section among it, kept
proc bgr::iref::retarget {text temp vdd} {
    set lines {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.temp\s} $line]} {
            set line ".temp $temp"
        } elseif {[regexp -nocase {^\s*\.param\s+vdd\s*=} $line]} {
            set line ".param vdd=$vdd"
        }
        lappend lines $line
    }
    join $lines \n
}

# writes a search's result or failure into FILE through a temporary file
proc bgr::iref::keep {file value} {
    file mkdir [file dirname $file]
    write_text $file.[pid] $value
    file rename -force $file.[pid] $file
}

# the folder of kept searches
proc bgr::iref::cache_folder {} {
    variable cache
    global env
    if {[info exists env(NASCENT_IREF_CACHE)] && $env(NASCENT_IREF_CACHE) ne ""} {
        return $env(NASCENT_IREF_CACHE)
    }
    return $cache
}

# ends of the slots: the power-up's, then one slot for each further code
proc bgr::iref::slot_ends {count} {
    variable power_up
    variable slot
    set ends {}
    for {set index 0} {$index < $count} {incr index} {
        lappend ends [expr {$power_up + $index * $slot}]
    }
    return $ends
}

# the PWL of one trim bit: it follows AVDD up, then takes each code's level at the slot's start
proc bgr::iref::bit_source {bit codes} {
    variable ramp
    variable edge
    set level [expr {([lindex $codes 0] >> $bit) & 1}]
    set points [list 0 0 $ramp [expr {$level ? "{vdd}" : 0}]]
    foreach code [lrange $codes 1 end] start [lrange [slot_ends [llength $codes]] 0 end-1] {
        set next [expr {($code >> $bit) & 1}]
        if {$next != $level} {
            lappend points [format %.9g $start] [expr {$level ? "{vdd}" : 0}] \
                [format %.9g [expr {$start + $edge}]] [expr {$next ? "{vdd}" : 0}]
            set level $next
        }
    }
    return "Vtrim$bit drive$bit 0 pwl([join $points])"
}

# A deck that powers the core up with the first of CODES and steps the rest in slots after it, the
# output held at 1.2 V from the same ramp.
proc bgr::iref::deck {header netlist codes} {
    variable bits
    variable driver
    variable hold
    variable ramp
    variable slot
    if {![llength $codes]} {
        return -code error "the bench has no code to run"
    }
    foreach code $codes {
        if {![string is integer -strict $code] || $code < 0 || $code >= (1 << $bits)} {
            return -code error "trim code '$code' is not one of 0 ... [expr {(1 << $bits) - 1}]"
        }
    }
    set stop [lindex [slot_ends [llength $codes]] end]
    set text "* iref bench: power-up, then [llength $codes] trim codes\n"
    append text ".include \"$header\"\n.include \"$netlist\"\n"
    append text "Vavdd avdd 0 pwl(0 0 $ramp {vdd})\n"
    append text "Vhold iref 0 pwl(0 0 $ramp $hold)\n"
    # Each trim pin is driven through 1 kohm, as from a logic gate, because the ideal sources on
    # the switches' gates stopped ngspice with a time step too small at 60 C.
    set pins {}
    for {set bit 0} {$bit < $bits} {incr bit} {
        append text [bit_source $bit $codes] \n "Rtrim$bit trim$bit drive$bit $driver\n"
        lappend pins trim$bit
    }
    append text "Xdut iref [join $pins] avdd 0 bgr\n"
    # Gear, because the trapezoidal rule rang from point to point by 3% of IREF on the core's
    # start-up node once it had settled.
    append text ".control\nset num_threads=1\nset filetype=binary\noption method=gear\n"
    append text [format "tran %.6g %.9g 0 %.6g\n" [expr {$slot / 100}] $stop [expr {$slot / 20}]]
    append text "write iref.raw\n.endc\n.end\n"
}

# A binary raw file's transient, every point of it: a dict of file, variables ({NAME TYPE} each),
# count, length (points), data (the file's bytes) and position (of the first value).
proc bgr::iref::read_raw {file} {
    if {![file readable $file]} {
        return -code error "raw file $file was not written"
    }
    set channel [open $file rb]
    set data [read $channel]
    close $channel
    set marker [string first "\nBinary:\n" $data]
    if {$marker < 0} {
        return -code error "raw file $file has no binary values"
    }
    set header [split [string range $data 0 $marker-1] \n]
    set fields {}
    foreach line $header {
        if {[regexp {^(Plotname|Flags|No\. Variables|No\. Points):\s*(.*)$} $line -> key value]} {
            dict set fields $key [string trim $value]
        }
    }
    foreach key {Plotname Flags {No. Variables} {No. Points}} {
        if {![dict exists $fields $key]} {
            return -code error "raw file $file has no '$key:' line"
        }
    }
    if {[dict get $fields Plotname] ne "Transient Analysis" || [dict get $fields Flags] ne "real"} {
        return -code error "raw file $file holds a [dict get $fields Flags] [dict get $fields Plotname] plot, not the transient"
    }
    set count [dict get $fields {No. Variables}]
    set length [dict get $fields {No. Points}]
    if {![string is integer -strict $count] || ![string is integer -strict $length] || $count < 2 || $length < 2} {
        return -code error "raw file $file names $count variables and $length points"
    }
    set start [lsearch -exact $header Variables:]
    if {$start < 0} {
        return -code error "raw file $file has no 'Variables:' line"
    }
    set variables {}
    foreach line [lrange $header $start+1 end] {
        if {[catch {llength $line} size] || $size < 3 || [lindex $line 0] != [llength $variables]} {
            return -code error "raw file $file: variable line '[string trim $line]' is not 'INDEX NAME TYPE'"
        }
        lappend variables [lrange $line 1 2]
    }
    if {[llength $variables] != $count} {
        return -code error "raw file $file lists [llength $variables] variables, not $count"
    }
    set position [expr {$marker + [string length "\nBinary:\n"]}]
    if {[string length $data] - $position != 8 * $count * $length} {
        return -code error "raw file $file holds [expr {[string length $data] - $position}] bytes of values, not the [expr {8 * $count * $length}] of $length points"
    }
    dict create file $file variables $variables count $count length $length data $data position $position
}

# VALUES, each of which must be a finite number of RAW
proc bgr::iref::finite {raw values} {
    foreach value $values {
        if {$value != $value || abs($value) > 1e300} {
            return -code error "raw file [dict get $raw file] holds $value"
        }
    }
    return $values
}

proc bgr::iref::column {raw name} {
    set index [lsearch -exact -index 0 [string tolower [dict get $raw variables]] [string tolower $name]]
    if {$index < 0} {
        return -code error "the run wrote no $name"
    }
    set data [dict get $raw data]
    set step [expr {8 * [dict get $raw count]}]
    set offset [expr {[dict get $raw position] + 8 * $index}]
    set result {}
    for {set point 0} {$point < [dict get $raw length]} {incr point} {
        binary scan $data @${offset}q value
        lappend result $value
        incr offset $step
    }
    finite $raw $result
}

# point INDEX of RAW, every variable
proc bgr::iref::point {raw index} {
    set count [dict get $raw count]
    binary scan [dict get $raw data] @[expr {[dict get $raw position] + 8 * $count * $index}]q$count values
    finite $raw $values
}

# The settling of one slot from START to END: TIMES and VALUES are the run's, from the slot's first
# point on. Returns the reading at END, by linear interpolation, the index of the last point at or
# before END, and how long after START the values last lay outside settle_pct of that reading.
proc bgr::iref::slot_reading {times values first start end} {
    variable settle_pct
    set last $first
    while {$last + 1 < [llength $times] && [lindex $times $last+1] <= $end * (1 + 1e-12)} {
        incr last
    }
    set time [lindex $times $last]
    set value [lindex $values $last]
    if {$time < $end && $last + 1 < [llength $times]} {
        set next_time [lindex $times $last+1]
        set value [expr {$value + ([lindex $values $last+1] - $value) * ($end - $time) / ($next_time - $time)}]
    } elseif {$time < $end * (1 - 1e-9)} {
        return -code error "the run ended at [format %.6g $time] s, before the slot that ends at [format %.6g $end] s"
    }
    set band [expr {abs($value) * $settle_pct / 100}]
    set settled $start
    for {set index $first} {$index <= $last} {incr index} {
        if {abs([lindex $values $index] - $value) > $band} {
            set settled [lindex $times $index]
        }
    }
    list $value $last [expr {$settled - $start}]
}

# A slot that reaches its band later than settle_share of its length from its start fails.
proc bgr::iref::check_settled {code settle length} {
    variable settle_pct
    variable settle_share
    if {$settle > $settle_share * $length} {
        return -code error [format "IREF at code %d has not settled: it lies outside %g%% of its reading until %.3g us into its %.3g us slot, later than %g of the slot" \
            $code $settle_pct [expr {$settle * 1e6}] [expr {$length * 1e6}] $settle_share]
    }
}

# The core must have started by the end of the power-up.
proc bgr::iref::check_started {code reading centre} {
    variable start_share
    if {$reading < $start_share * $centre} {
        return -code error [format "the core did not start: IREF reads %.4g uA at code %d after the power-up, under %g%% of the row's centre %g uA" \
            $reading $code [expr {100 * $start_share}] $centre]
    }
}

# IREF (uA) at the end of every slot of the run in DIR, each slot settled and the points that its
# reading is taken from held to the rails 0 ... VDD.
proc bgr::iref::readings {dir codes vdd centre} {
    set raw [read_raw [file join $dir iref.raw]]
    set times [column $raw time]
    set currents [lmap value [column $raw i(vhold)] {expr {$value * 1e6}}]
    set first 0
    set start 0.0
    set curve {}
    set slowest 0
    set points {}
    set owners {}
    foreach code $codes end [slot_ends [llength $codes]] {
        lassign [slot_reading $times $currents $first $start $end] reading last settle
        if {![llength $curve]} {
            check_started $code $reading $centre
            set power_settle $settle
        } else {
            set slowest [expr {max($slowest, $settle)}]
        }
        check_settled $code $settle [expr {$end - $start}]
        set about [list $last]
        if {[lindex $times $last] < $end * (1 - 1e-12) && $last + 1 < [llength $times]} {
            lappend about [expr {$last + 1}]
        }
        foreach index $about {
            lappend points [point $raw $index]
            lappend owners [format "code %d at %.6g us" $code [expr {[lindex $times $index] * 1e6}]]
        }
        lappend curve $reading
        set first $last
        set start $end
    }

    # the rails guard
    set check [rails::check [dict create plot "Transient Analysis" variables [dict get $raw variables] points $points] 0 $vdd]
    set outside [dict get $check outside]
    if {[llength $outside]} {
        set owner [lindex $owners [lindex $outside 0 2]]
        return -code error "$owner in $dir: [rails::verdict $check 0 $vdd]"
    }
    dict create curve $curve power_settle $power_settle slowest $slowest
}

# The first code whose IREF rises or holds against the one before fails the curve.
proc bgr::iref::check_falling {curve} {
    set rising {}
    for {set code 1} {$code < [llength $curve]} {incr code} {
        if {[lindex $curve $code] >= [lindex $curve $code-1]} {
            lappend rising $code
        }
    }
    if {[llength $rising]} {
        set code [lindex $rising 0]
        set more [expr {[llength $rising] > 1 ? " ([llength $rising] codes in all)" : ""}]
        return -code error [format "IREF does not fall with the trim code: code %d reads %.6g uA, not below code %d's %.6g uA%s" \
            $code [lindex $curve $code] [expr {$code - 1}] [lindex $curve $code-1] $more]
    }
}

# The code whose IREF lies nearest CENTRE. Of two codes equally near, the lower one is taken.
proc bgr::iref::pick {curve centre} {
    set best 0
    for {set code 1} {$code < [llength $curve]} {incr code} {
        if {abs([lindex $curve $code] - $centre) < abs([lindex $curve $best] - $centre)} {
            set best $code
        }
    }
    return $best
}

# the largest change and the smallest decrease between adjacent codes, in % of CENTRE
proc bgr::iref::steps {curve centre} {
    set changes {}
    set falls {}
    foreach high [lrange $curve 0 end-1] low [lrange $curve 1 end] {
        lappend changes [expr {abs($high - $low) * 100 / $centre}]
        lappend falls [expr {($high - $low) * 100 / $centre}]
    }
    dict create max [tcl::mathfunc::max {*}$changes] min [tcl::mathfunc::min {*}$falls]
}

# The code found must read the same on the curve and after a power-up of its own.
proc bgr::iref::check_agrees {code stepped fresh centre} {
    variable agree_pct
    if {abs($fresh - $stepped) > $agree_pct * $centre / 100} {
        return -code error [format "code %d reads %.6g uA after a power-up of its own and %.6g uA on the curve, more than %g%% of %g uA apart" \
            $code $fresh $stepped $agree_pct $centre]
    }
}

# One run of CODES with HEADER and NETLIST in DIR, held to the rails 0 ... VDD.
proc bgr::iref::simulate {dir header netlist codes vdd centre} {
    file mkdir $dir
    file delete [file join $dir iref.raw]
    spice::run $dir [deck $header $netlist $codes] [list 0 $vdd]
    readings $dir $codes $vdd $centre
}

# The bench on HEADER and NETLIST in DIR, against the row of LIMITSFILE. Returns a dict: code,
# trimmed_ua, iref_ua, trim_step_max_pct, trim_step_min_pct, curve, centre and the run's conditions.
proc bgr::iref::run {header netlist dir limitsfile {label run} {progress {}}} {
    variable trim_temp
    variable trim_vdd
    variable bits
    variable slot
    variable settle_pct
    variable settle_share
    variable start_share
    variable agree_pct
    set text [read_text $header header]
    read_text $netlist netlist
    set run [conditions $text $header]
    set centre [centre $limitsfile]
    set corner [dict create name $label process [dict get $run process] res [dict get $run res] cap [dict get $run cap]]
    file mkdir $dir
    set dir [file normalize $dir]
    set say [expr {[llength $progress] ? $progress : {apply {{text} {}}}}]

    # the search at 27 C and 3.3 V
    set trim_header [write_text [file join $dir header_trim.spice] [retarget $text $trim_temp $trim_vdd]]
    set trim_netlist [file join $dir bgr_${trim_temp}C.spice]
    set stretch [bgr::stretch_netlist $corner $trim_temp $netlist $trim_netlist]
    {*}$say [format "stretch: %d res_xhigh_po bodies by k = %.6f for %g C" \
        [llength [dict get $stretch bodies]] [dict get $stretch k] $trim_temp]
    set codes {}
    for {set code 0} {$code < (1 << $bits)} {incr code} {
        lappend codes $code
    }
    set model_lines [lsearch -all -inline -not -regexp [split [read_text $trim_header header] \n] {^\s*\*}]
    set key [sha1::sha1 -hex [join [list [deck @header @netlist $codes] [join $model_lines \n] \
        [read_text $trim_netlist netlist] $centre $slot $settle_pct $settle_share $start_share $agree_pct] \n]]
    set kept [file join [cache_folder] $key.tcl]
    if {[file readable $kept]} {
        {*}$say "search: kept from an earlier run of the same deck, $kept"
        set search [read_text $kept "kept search"]
        if {[catch {dict size $search}]} {
            return -code error "the kept search $kept cannot be read; delete it"
        }
        if {[dict exists $search error]} {
            return -code error "[dict get $search error] (kept from an earlier run of the same deck)"
        }
        if {[catch {dict get $search curve} curve] || [llength $curve] != [llength $codes] || ![dict exists $search trimmed]} {
            return -code error "the kept search $kept cannot be read; delete it"
        }
    } else {
        # a draw whose search fails fails at every temperature, so its failure is kept as well
        if {[catch {
            {*}$say "ngspice: codes 0 ... [lindex $codes end] at $trim_temp C and $trim_vdd V in [file join $dir search]"
            set search [simulate [file join $dir search] $trim_header $trim_netlist $codes $trim_vdd $centre]
            set curve [dict get $search curve]
            check_falling $curve
            set code [pick $curve $centre]
            set trimmed [lindex [dict get [simulate [file join $dir trimmed] $trim_header $trim_netlist [list $code] $trim_vdd $centre] curve] 0]
            check_agrees $code [lindex $curve $code] $trimmed $centre
            dict set search trimmed $trimmed
        } message options]} {
            keep $kept [dict create error $message]
            return -options $options $message
        }
        keep $kept $search
    }
    {*}$say [format "settling to %g%%: %.3g us after the power-up, at most %.3g us of a %.3g us slot after a code" \
        $settle_pct [expr {[dict get $search power_settle] * 1e6}] [expr {[dict get $search slowest] * 1e6}] [expr {$slot * 1e6}]]
    check_falling $curve
    set code [pick $curve $centre]
    {*}$say [format "code %d reads %.4f uA on the curve, nearest the centre %g uA" $code [lindex $curve $code] $centre]
    set trimmed [dict get $search trimmed]

    # the run's temperature and supply, on the same draw
    if {[dict get $run temp] == $trim_temp && [dict get $run vdd] == $trim_vdd} {
        set iref $trimmed
    } else {
        if {[dict get $run temp] != $trim_temp} {
            set run_netlist [file join $dir bgr_[dict get $run temp]C.spice]
            set stretch [bgr::stretch_netlist $corner [dict get $run temp] $netlist $run_netlist]
        } else {
            set run_netlist $trim_netlist
        }
        {*}$say [format "ngspice: code %d at %g C and %g V, bodies by k = %.6f" $code [dict get $run temp] \
            [dict get $run vdd] [dict get $stretch k]]
        set iref [lindex [dict get [simulate [file join $dir run] [file normalize $header] $run_netlist [list $code] [dict get $run vdd] $centre] curve] 0]
    }

    set steps [steps $curve $centre]
    dict create code $code trimmed_ua $trimmed iref_ua $iref trim_step_max_pct [dict get $steps max] \
        trim_step_min_pct [dict get $steps min] curve $curve centre $centre conditions $run
}

proc bgr::iref::command {arguments} {
    global env
    variable limits
    set defaults [dict create header "" netlist "" dir "" limits $limits]
    foreach {key name} {header SIGNOFF_HEADER netlist SIGNOFF_NETLIST dir SIGNOFF_DIR} {
        if {[info exists env($name)]} {
            dict set defaults $key $env($name)
        }
    }
    set given [options $arguments $defaults]
    if {$given eq "help"} {
        puts "usage: nascent-sizer bgr iref-bench \[--header FILE\] \[--netlist FILE\] \[--dir DIR\] \[--limits FILE\]
the iref bench of sign-off. With the header's models, seed and mismatch section at 27 C and 3.3 V,
one transient powers the core up (AVDD ramp of 1 us, IREF held at 1.2 V) and steps the trim code
through 0 ... 63 in slots of 5 us. IREF must fall with every code. The code nearest the centre of
the iref_trimmed row of the limits file (default signoff/bgr.limits.toml) is then powered up on its
own at 27 C and 3.3 V and at the header's temperature and supply. Every res_xhigh_po body is
stretched for each temperature (nascent-sizer bgr stretch), which keeps the mismatch draw. Prints
trimmed_ua, iref_ua, trim_step_max_pct, trim_step_min_pct and trim_code. The defaults come from
SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR. Exits 1 if a simulation fails, a figure is
missing, the core does not start or settle, a point leaves the rails or IREF does not fall."
        exit 0
    }
    foreach key {header netlist dir} {
        if {[dict get $given $key] eq ""} {
            die "bgr iref-bench needs --$key or its SIGNOFF_ variable"
        }
    }
    set label [expr {[info exists env(SIGNOFF_CORNER)] && $env(SIGNOFF_CORNER) ne "" ? $env(SIGNOFF_CORNER) : "run"}]
    if {[catch {run [dict get $given header] [dict get $given netlist] [dict get $given dir] \
            [dict get $given limits] $label {puts stderr}} result]} {
        die $result
    }
    foreach name {trimmed_ua iref_ua trim_step_max_pct trim_step_min_pct} {
        puts [format "%s = %.5f" $name [dict get $result $name]]
    }
    puts "trim_code = [dict get $result code]"
}
