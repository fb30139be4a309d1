# The res_xhigh_po stretch that stands in for the body's temperature coefficients

source [file join $::root lib spice.tcl]
source [file join $::root lib bgr resistor.tcl]
source [file join $::root tests command.tcl]

set work [makeDirectory bgr_resistor_work]
set limits [file join $::root signoff bgr.limits.toml]
set temps {-40 27 125}
# current into every unit (A), a few mV across the short one and 0.15 V across the long one
set current 1e-6

proc case {name} {
    file join $::root tests cases bgr $name
}

proc read_bytes {path} {
    set channel [open $path rb]
    set text [read $channel]
    close $channel
    return $text
}

proc write_bytes {path text} {
    set channel [open $path wb]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc near {a b tolerance} {
    expr {abs($a - $b) <= $tolerance}
}

proc model_of {name} {
    bgr::resistor_model [spice::corner $::limits $name]
}

# name of a temperature in decks and vectors: -40 -> m40
proc tag {temp} {
    string map {- m} $temp
}

# Kit model files

test bgr-model-corners "tc1, tc2, sheet resistance and offsets read from the kit at tt, ss_hot and ff_hot" -body {
    set rows {}
    foreach name {tt ss_hot ff_hot} {
        set model [model_of $name]
        puts [format "    %-7s res %-4s sheet %6.1f ohm/sq  tc1 %.4e = %.3g %+.3g rs  tc2 %.3g about %g C  leff = l - %.6g  weff = w - %.9g  k(-40) %.6f  k(125) %.6f" \
            $name [dict get $model res] [dict get $model sheet] [dict get $model tc1] [dict get $model tc1_fixed] \
            [dict get $model tc1_per_ohm] [dict get $model tc2] [dict get $model tnom] [dict get $model length_offset] \
            [dict get $model width_offset] [bgr::ratio $model -40] [bgr::ratio $model 125]]
        lappend rows [list $name [dict get $model sheet] [near [dict get $model tc1] [expr {-1.47e-3 - 5e-7 * [dict get $model sheet]}] 1e-12] \
            [dict get $model tc2] [dict get $model tnom] [dict get $model length_offset] [near [dict get $model width_offset] 0.056 1e-6]]
    }
    return $rows
} -result {{tt 2000 1 2.7e-6 25 0.0592 1} {ss_hot 2300 1 2.7e-6 25 0.0592 1} {ff_hot 1700 1 2.7e-6 25 0.0592 1}}

test bgr-ratio-tt "k at tt against R(T) / R(25 C) worked by hand from -2.47e-3 /C and 2.7e-6 /C2" -body {
    set model [model_of tt]
    list [near [bgr::ratio $model 125] 0.78 1e-12] [near [bgr::ratio $model -40] 1.1719575 1e-12] \
        [bgr::ratio $model 25]
} -result {1 1 1.0}

test bgr-ratio-not-number "a temperature that is not a number fails" -body {
    bgr::ratio [model_of tt] warm
} -returnCodes error -result {temperature 'warm' is not a number}

# A library whose tt section is the kit's own with the resistor models edited by MAP, each pair of
# which must change the text. Its includes point at the kit's files.
proc edited_kit {name map {section_map {}}} {
    set dir [file join $::work kit_$name]
    file mkdir $dir
    set combined $kit::combined
    set models [kit::text [file join $combined continuous models_resistors.spice]]
    foreach {from to} $map {
        if {[string first $from $models] < 0} {
            return -code error "the kit's resistor models no longer hold '$from'"
        }
        set models [string map [list $from $to] $models]
    }
    write_bytes [file join $dir models_resistors.spice] $models
    set lines {}
    foreach line [kit::section_lines [kit::library] tt] {
        if {[regexp {^\s*\.include\s+(\S+)} $line -> path]} {
            if {[file tail $path] eq "models_resistors.spice"} {
                set line ".include [file join $dir models_resistors.spice]"
            } else {
                set line ".include [file join $combined $path]"
            }
        }
        lappend lines $line
    }
    set text [string map $section_map ".lib tt\n[join $lines \n]\n.endl tt\n"]
    write_bytes [file join $dir kit.lib.spice] $text
}

proc edited_model {name map {section_map {}}} {
    bgr::resistor_model {name tt process tt vdd 3.3 temp 27} [edited_kit $name $map $section_map]
}

test bgr-model-edited-unchanged "the edited library with nothing edited reads as the kit" -body {
    set model [edited_model same {}]
    list [dict get $model sheet] [dict get $model tc1] [dict get $model length_offset]
} -result {2000 -0.00247 0.0592}

test bgr-model-no-tc1 "a body model without tc1 fails" -body {
    edited_model no_tc1 {{.model resbody r tc1 = {-1.47e-3-5e-7*sw_sky130_fd_pr__res_xhigh_po_rs} tc2} {.model resbody r tc2}}
} -returnCodes error -match glob -result {corner tt: the kit's sky130_fd_pr__res_xhigh_po model cannot be read: the body's model resbody gives no tc1}

test bgr-model-tc1-unset "a tc1 that names a parameter the section does not set fails" -body {
    edited_model tc1_unset {{-5e-7*sw_sky130_fd_pr__res_xhigh_po_rs} {-5e-7*sw_sky130_fd_pr__res_xxhigh_po_rs}}
} -returnCodes error -result {corner tt: the kit's sky130_fd_pr__res_xhigh_po model cannot be read: the section sets no parameter sw_sky130_fd_pr__res_xxhigh_po_rs}

test bgr-model-tc1-garbled "a tc1 that is no expression fails" -body {
    edited_model tc1_garbled {{tc1 = {-1.47e-3-5e-7*sw_sky130_fd_pr__res_xhigh_po_rs}} {tc1 = {-1.47e-3-5e-7*#rs}}}
} -returnCodes error -match glob -result {*cannot be read: '{-1.47e-3-5e-7*#rs}' holds '#', which is not read here}

test bgr-model-leff-scaled "an effective length that is not the drawn one less an offset fails" -body {
    edited_model leff_scaled {{leff = {l-0.0592}} {leff = {1.01*l-0.0592}}}
} -returnCodes error -match glob -result {*cannot be read: leff '{1.01*l-0.0592}' or weff '*' is not the drawn size less an offset}

test bgr-model-no-subckt "a section without the resistor's subcircuit fails" -body {
    edited_model no_subckt {{.subckt  sky130_fd_pr__res_xhigh_po r0} {.subckt  sky130_fd_pr__res_xhigh_po_gone r0}}
} -returnCodes error -result {corner tt: the kit's sky130_fd_pr__res_xhigh_po model cannot be read: the section defines no subcircuit sky130_fd_pr__res_xhigh_po}

test bgr-model-sheet-drawn "a sheet resistance that is a process draw of the section fails" -body {
    edited_model sheet_drawn {} {{.param MC_PR_SWITCH=0} {.param MC_PR_SWITCH=1}}
} -returnCodes error -match glob -result {*cannot be read: * is a process draw (*MC_PR_SWITCH*), not a value of the corner}

test bgr-model-unreadable "a section whose include cannot be read fails" -body {
    set file [edited_kit unreadable {}]
    file delete [file join [file dirname $file] models_resistors.spice]
    bgr::resistor_model {name tt process tt vdd 3.3 temp 27} $file
} -returnCodes error -match glob -result {corner tt: the kit's sky130_fd_pr__res_xhigh_po model cannot be read: kit section tt includes */models_resistors.spice, which cannot be read}

# One body

test bgr-stretch-limits "1.41 x 3 um is taken; w l is kept and the model's body is exactly k times" -body {
    set model [model_of tt]
    set k [bgr::ratio $model 125]
    set new [bgr::stretch $model 1.41 3 $k]
    set ratio [expr {[bgr::body $model [dict get $new w] [dict get $new l]] / [bgr::body $model 1.41 3]}]
    list [near [expr {[dict get $new w] * [dict get $new l]}] 4.23 1e-12] [near $ratio $k 1e-12]
} -result {1 1}

test bgr-stretch-narrow "a unit just under 1.41 um wide is refused" -body {
    bgr::stretch [model_of tt] 1.405 20 0.78 XR7
} -returnCodes error -result {XR7: res_xhigh_po w = 1.405 um is refused, under the 1.41 um that the stretch takes, because narrower units bring in the model's narrow-width terms}

test bgr-stretch-short "a unit just under 3 um long is refused" -body {
    bgr::stretch [model_of tt] 1.41 2.995 0.78 XR8
} -returnCodes error -result {XR8: res_xhigh_po l = 2.995 um is refused, under the 3 um that the stretch takes, because shorter units have reached non-physical states in ngspice}

test bgr-stretch-bad-k "a ratio that is not a positive number fails" -body {
    bgr::stretch [model_of tt] 1.41 3 -0.5 XR9
} -returnCodes error -result {XR9: k = '-0.5' is not a positive number}

# Netlists

test bgr-netlist-mixed "every line but the bodies is kept byte for byte, in LF and in CRLF" -body {
    set model [model_of tt]
    set input [read_bytes [case mixed.spice]]
    set results {}
    foreach ending [list \n \r\n] {
        set text [string map [list \n $ending] $input]
        set stretched [bgr::stretch_text $model $text 125]
        set lines [split [dict get $stretched text] \n]
        set original [split $text \n]
        # XR2's three lines become one
        set kept [expr {[lrange $lines 0 1] eq [lrange $original 0 1] && [lrange $lines 3 4] eq [lrange $original 3 4]
            && [lrange $lines 6 end] eq [lrange $original 8 end]}]
        set bodies [lmap body [dict get $stretched bodies] {
            format "%s %g %g %.6g %.6g" [dict get $body instance] [dict get $body w] [dict get $body l] \
                [dict get $body new_w] [dict get $body new_l]
        }]
        set trailing [expr {$ending eq "\r\n" ? [string index [lindex $lines 2] end] eq "\r" && [string index [lindex $lines 5] end] eq "\r" : 1}]
        lappend results [list $kept $trailing [llength $lines] [regexp {^XR1 top mid VSS sky130_fd_pr__res_xhigh_po L=\S+ w=\S+ mult=1 m=1\r?$} [lindex $lines 2]] \
            [regexp {^XR2 mid VSS VSS sky130_fd_pr__res_xhigh_po w=\S+ l=\S+\r?$} [lindex $lines 5]] $bodies]
    }
    return $results
} -result {{1 1 11 1 1 {{XR1 1.41 12 1.59223 10.6266} {XR2 2.85 40 3.22294 35.3714}}} {1 1 11 1 1 {{XR1 1.41 12 1.59223 10.6266} {XR2 2.85 40 3.22294 35.3714}}}}

test bgr-netlist-no-body "a netlist without a res_xhigh_po body fails" -body {
    bgr::stretch_netlist [spice::corner $limits tt] 125 [case no_body.spice] [file join $work no_body.spice]
} -returnCodes error -match glob -result {netlist */no_body.spice has no res_xhigh_po body to stretch}

test bgr-netlist-garbled "a body whose length is not a number fails and names it" -body {
    bgr::stretch_netlist [spice::corner $limits tt] 125 [case garbled.spice] [file join $work garbled.spice]
} -returnCodes error -match glob -result {netlist */garbled.spice: XR2 has l=2O, not a positive number of um}

test bgr-netlist-garbled-lines "body lines without a length, with too few nodes, or with a width that the subcircuit fixes fail" -body {
    set model [model_of tt]
    lmap line {
        "XR1 a b c sky130_fd_pr__res_xhigh_po_1p41 mult=1"
        "XR1 a b c sky130_fd_pr__res_xhigh_po l=20"
        "XR1 a b sky130_fd_pr__res_xhigh_po_1p41 l=20"
        "XR1 a b c sky130_fd_pr__res_xhigh_po_1p41 l=20 w=2"
        "XR1 a b c sky130_fd_pr__res_xhigh_po_1p41 l={lr}"
        "XR1 a b c sky130_fd_pr__res_xhigh_po_1p41 l=20 $ drawn"
        "XR1 a b c res_xhigh_po_local l=20"
    } {
        catch {bgr::stretch_text $model $line 125 case} message
        set message
    }
} -result {{case: XR1 gives no l} {case: XR1 gives no w} {case: XR1 has 2 nodes, not the body's r0 r1 sub} {case: XR1 gives w to sky130_fd_pr__res_xhigh_po_1p41, whose width is fixed} {case: XR1 has l={lr}, not a positive number of um} {case: XR1 has '$' where a parameter should be} {case: XR1 names res_xhigh_po but 'res_xhigh_po_local' is not a subcircuit of the kit's sky130_fd_pr__res_xhigh_po}}

test bgr-netlist-continued-after-comment "a continuation line after a comment under a body fails" -body {
    bgr::stretch_text [model_of tt] "XR1 a b c sky130_fd_pr__res_xhigh_po_1p41 l=20\n* note\n+ mult=2\n" 125 case
} -returnCodes error -result {case: a continuation line after a comment continues a res_xhigh_po body ('+ mult=2')}

test bgr-netlist-narrow "a netlist with a unit just under 1.41 um wide is refused and names it" -body {
    bgr::stretch_netlist [spice::corner $limits tt] 125 [case narrow.spice] [file join $work narrow.spice]
} -returnCodes error -match glob -result {netlist */narrow.spice: XNARROW: res_xhigh_po w = 1.405 um is refused, *}

test bgr-netlist-short "a netlist with a unit just under 3 um long is refused and names it" -body {
    bgr::stretch_netlist [spice::corner $limits tt] 125 [case short.spice] [file join $work short.spice]
} -returnCodes error -match glob -result {netlist */short.spice: XSHORT: res_xhigh_po l = 2.995 um is refused, *}

test bgr-netlist-written "the stretched netlist replaces the output whole and leaves no temporary file" -body {
    set dir [file join $work written]
    file mkdir $dir
    set out [write_bytes [file join $dir units.spice] "earlier\n"]
    set result [bgr::stretch_netlist [spice::corner $limits ss_cold] -40 [case units.spice] $out]
    set text [read_bytes $out]
    list [dict get $result k] [llength [dict get $result bodies]] [glob -nocomplain -tails -directory $dir *] \
        [regexp {\nXSHORT short 0 0 sky130_fd_pr__res_xhigh_po w=\S+ l=\S+\n} $text]
} -result {1.1817075000000001 2 units.spice 1}

test bgr-netlist-failure-keeps-output "a failed stretch leaves the earlier output as it was" -body {
    set dir [file join $work kept]
    file mkdir $dir
    set out [write_bytes [file join $dir out.spice] "earlier\n"]
    catch {bgr::stretch_netlist [spice::corner $limits tt] 125 [case garbled.spice] $out}
    list [read_bytes $out] [glob -nocomplain -tails -directory $dir *]
} -result {{earlier
} out.spice}

# ngspice

# Every unit's body in ohm from a deck at CORNER's section, run at 27 C. VARIANTS maps a name to a
# copy of units.spice. ngspice gives the body the same value at every temperature, so the stretch
# alone carries the temperature and the decks need no other.
proc unit_bodies {corner variants} {
    set corner [dict replace $corner temp 27]
    set name [dict get $corner name]
    set deck "* res_xhigh_po units at $name\n[kit::header $corner 0]"
    set vectors {}
    set lets {}
    dict for {variant text} $variants {
        append deck [string map [list ".subckt units " ".subckt units_$variant " ".ends units" ".ends units_$variant"] $text] \n
        append deck "XV_$variant short_$variant long_$variant units_$variant\n"
        foreach unit {short long} {
            append deck "I_${variant}_$unit 0 ${unit}_$variant $::current\n"
            lappend lets "let r_${variant}_$unit = (v(xv_$variant.x$unit.t1) - v(xv_$variant.x$unit.t2)) / $::current"
            lappend vectors r_${variant}_$unit
        }
    }
    append deck ".control\nset num_threads=1\nset numdgt=12\nop\n[join $lets \n]\nprint [join $vectors]\n.endc\n.end\n"
    set figures [spice::run [file join $::work units_$name] $deck [rails::of $corner]]
    foreach vector $vectors {
        if {![dict exists $figures $vector]} {
            return -code error "the deck at $name printed no $vector"
        }
    }
    return $figures
}

# the units with w / ROOT and l ROOT
proc sqrt_text {text root} {
    join [lmap line [split $text \n] {
        if {[regexp {^(.* )w=(\S+) l=(\S+)$} $line -> head w l]} {
            set line [format "%sw=%.12g l=%.12g" $head [expr {$w / $root}] [expr {$l * $root}]]
        }
        set line
    }] \n
}

# the units drawn, solved at each temperature, and stretched by l sqrt(k) and w / sqrt(k)
proc corner_run {name} {
    if {[info exists ::corner_runs($name)]} {
        return $::corner_runs($name)
    }
    set corner [spice::corner $::limits $name]
    set model [bgr::resistor_model $corner]
    set units [read_bytes [case units.spice]]
    set variants [dict create drawn $units]
    foreach temp $::temps {
        dict set variants t[tag $temp] [dict get [bgr::stretch_text $model $units $temp] text]
        dict set variants sqrt[tag $temp] [sqrt_text $units [expr {sqrt([bgr::ratio $model $temp])}]]
    }
    set ::corner_runs($name) [list $model [unit_bodies $corner $variants]]
}

# The body at T against R(27 C), which is the drawn body stretched to 27 C, times k(T) / k(27 C),
# and against the drawn body times k(T): both must hold within 0.2%.
proc solved_misses {name {print 1}} {
    lassign [corner_run $name] model figures
    set misses {}
    foreach unit {short long} {
        set drawn [dict get $figures r_drawn_$unit]
        set at27 [dict get $figures r_t27_$unit]
        foreach temp $::temps {
            set hand [expr {[bgr::ratio $model $temp] / [bgr::ratio $model 27]}]
            set solved [dict get $figures r_t[tag $temp]_$unit]
            set plain [dict get $figures r_sqrt[tag $temp]_$unit]
            set miss [expr {100 * ($solved / ($at27 * $hand) - 1)}]
            set from_drawn [expr {100 * ($solved / ($drawn * [bgr::ratio $model $temp]) - 1)}]
            set plain_miss [expr {100 * ($plain / ($drawn * [bgr::ratio $model $temp]) - 1)}]
            if {$print} {
                puts [format "    %-7s %-5s %4s C  k(T)/k(27) %.6f  solved %.6f  miss %+.5f%% (against drawn x k(T) %+.5f%%)  sqrt %.6f  miss %+.4f%%" \
                    $name $unit $temp $hand [expr {$solved / $at27}] $miss $from_drawn \
                    [expr {$plain / ($drawn * [bgr::ratio $model 27])}] $plain_miss]
            }
            dict set misses $unit $temp [list $miss $from_drawn $plain_miss]
        }
    }
    return $misses
}

foreach name {tt ss_hot ff_hot} {
    test bgr-sim-$name "the stretched units in ngspice at $name within 0.2% of the hand ratio at -40, 27 and 125 C" -body {
        set misses [solved_misses $name]
        set bad {}
        dict for {unit entries} $misses {
            dict for {temp entry} $entries {
                lassign $entry miss from_drawn
                if {abs($miss) > 0.2 || abs($from_drawn) > 0.2} {
                    lappend bad "$unit at $temp C: $miss% and $from_drawn%"
                }
            }
        }
        return $bad
    } -result {}
}

test bgr-sim-sqrt "l sqrt(k) and w / sqrt(k) miss the hand ratio at 125 C by more than the solved sizes" -body {
    set rows {}
    foreach name {tt ss_hot ff_hot} {
        set misses [solved_misses $name 0]
        foreach unit {short long} {
            lassign [dict get $misses $unit 125] miss from_drawn plain
            puts [format "    %-7s %-5s 125 C  solved sizes miss %+.6f%%, l sqrt(k) and w / sqrt(k) miss %+.4f%%" \
                $name $unit $from_drawn $plain]
            lappend rows [list $name $unit [expr {abs($plain) > abs($from_drawn)}] [expr {abs($plain) > 0.2}]]
        }
    }
    return $rows
} -result {{tt short 1 1} {tt long 1 1} {ss_hot short 1 1} {ss_hot long 1 1} {ff_hot short 1 1} {ff_hot long 1 1}}

# The premise of the stretch: if ngspice ever applied tc1 and tc2 to the body, the two would add.
test bgr-sim-body-flat "ngspice gives the drawn body one value at -40, 27 and 125 C while its heads move" -body {
    set corner [spice::corner $limits tt]
    set deck "* res_xhigh_po body against temperature\n[kit::header $corner 0]"
    append deck "I1 0 a $current\nX1 a 0 0 sky130_fd_pr__res_xhigh_po w=1.41 l=3\n.control\nset num_threads=1\nset numdgt=12\n"
    foreach temp $temps {
        append deck "option temp=$temp\nop\nlet body_[tag $temp] = (v(x1.t1) - v(x1.t2)) / $current\n"
        append deck "let heads_[tag $temp] = (v(a) - v(x1.t1) + v(x1.t2)) / $current\nprint body_[tag $temp] heads_[tag $temp]\n"
    }
    append deck ".endc\n.end\n"
    set figures [spice::run [file join $work body_flat] $deck [rails::of $corner]]
    puts [format "    drawn 1.41 x 3 um at tt: body %.6f ohm at -40, %.6f at 27, %.6f at 125; heads %.3f, %.3f, %.3f" \
        {*}[lmap temp $temps {dict get $figures body_[tag $temp]}] {*}[lmap temp $temps {dict get $figures heads_[tag $temp]}]]
    list [expr {[dict get $figures body_m40] == [dict get $figures body_125]}] \
        [expr {[dict get $figures body_27] == [dict get $figures body_125]}] \
        [expr {abs([dict get $figures heads_125] / [dict get $figures heads_27] - 1) > 0.05}]
} -result {1 1 1}

# Mismatch draws

# Bodies and whole resistors of draws.spice (or its stretched TEXT) at 27 C, at tt's plain section
# or its _mm section with seed 11. With REPEAT the same op runs again after a reset, and after an
# alterparam and a reset.
proc draw_run {name text mismatch {repeat 0}} {
    set corner [dict replace [spice::corner $::limits tt] temp 27]
    set deck "* res_xhigh_po draws\n[kit::header $corner $mismatch [expr {$mismatch ? 11 : ""}]]$text\n"
    set bodies {a {xa.x0.t1 xa.x0.t2} b {xb.t1 xb.t2} c {xc.t1 xc.t2}}
    if {[regexp {\nXA \S+ \S+ \S+ sky130_fd_pr__res_xhigh_po } "\n$text"]} {
        dict set bodies a {xa.t1 xa.t2}
    }
    set control "set num_threads=1\nset numdgt=12\n"
    set passes [expr {$repeat ? "first reset altered" : "first"}]
    foreach pass $passes {
        if {$pass eq "reset"} {
            append control "reset\n"
        } elseif {$pass eq "altered"} {
            append control "alterparam vdd=3.0\nreset\n"
        }
        append control "op\n"
        set vectors {}
        dict for {unit nodes} $bodies {
            append deck [expr {$pass eq "first" ? "I$unit 0 $unit $::current\n" : ""}]
            append control "let body_${pass}_$unit = (v([lindex $nodes 0]) - v([lindex $nodes 1])) / $::current\n"
            append control "let whole_${pass}_$unit = v($unit) / $::current\n"
            lappend vectors body_${pass}_$unit whole_${pass}_$unit
        }
        append control "print [join $vectors]\n"
    }
    append deck ".control\n$control.endc\n.end\n"
    spice::run [file join $::work draws_$name] $deck [rails::of $corner]
}

test bgr-draw-k1 "one draw with the netlist stretched by k = 1 equals the drawn netlist's, and a reset or an alterparam redraws nothing" -body {
    set model [model_of tt]
    set drawn [read_bytes [case draws.spice]]
    set same [bgr::stretch_text $model $drawn [dict get $model tnom]]
    set before [draw_run drawn $drawn 1 1]
    set after [draw_run k1 [dict get $same text] 1 1]
    set nominal [draw_run nominal $drawn 0]
    set rows {}
    foreach unit {a b c} {
        set values [list [dict get $before body_first_$unit] [dict get $before body_reset_$unit] \
            [dict get $before body_altered_$unit] [dict get $after body_first_$unit] [dict get $after body_reset_$unit]]
        puts [format "    seed 11 at 27 C, body %s: %.6f ohm drawn, %.6f after reset, %.6f after alterparam, %.6f at k = 1; nominal %.6f, draw %+.4f%%" \
            $unit {*}[lrange $values 0 3] [dict get $nominal body_first_$unit] \
            [expr {100 * ([lindex $values 0] / [dict get $nominal body_first_$unit] - 1)}]]
        lappend rows [list $unit [llength [lsort -unique -real $values]] \
            [expr {[dict get $before whole_first_$unit] == [dict get $after whole_first_$unit]}] \
            [expr {abs([lindex $values 0] / [dict get $nominal body_first_$unit] - 1) > 1e-4}]]
    }
    return $rows
} -result {{a 1 1 1} {b 1 1 1} {c 1 1 1}}

test bgr-draw-stretched "the draw's share of each body is the same on the netlist stretched to 125 C" -body {
    set model [model_of tt]
    set drawn [read_bytes [case draws.spice]]
    set hot [dict get [bgr::stretch_text $model $drawn 125] text]
    set mismatch [draw_run drawn $drawn 1 1]
    set nominal [draw_run nominal $drawn 0]
    set hot_mismatch [draw_run hot $hot 1]
    set hot_nominal [draw_run hot_nominal $hot 0]
    set rows {}
    foreach unit {a b c} {
        set share [expr {[dict get $mismatch body_first_$unit] / [dict get $nominal body_first_$unit]}]
        set hot_share [expr {[dict get $hot_mismatch body_first_$unit] / [dict get $hot_nominal body_first_$unit]}]
        puts [format "    body %s: draw %+.6f%% drawn, %+.6f%% stretched to 125 C, apart by %.2g" $unit \
            [expr {100 * ($share - 1)}] [expr {100 * ($hot_share - 1)}] [expr {abs($share - $hot_share)}]]
        lappend rows [list $unit [near $share $hot_share 1e-7]]
    }
    return $rows
} -result {{a 1} {b 1} {c 1}}

# The command

test bgr-command-help "bgr stretch --help prints its usage" -body {
    lassign [run_command bgr stretch --help] code output
    list $code [string match "usage: nascent-sizer bgr stretch --netlist FILE --corner NAME*" $output]
} -result {0 1}

test bgr-command-stretch "bgr stretch at ss_hot with --temp writes the netlist and prints what it scaled" -body {
    set out [file join $work command_units.spice]
    lassign [run_command bgr stretch --netlist [case units.spice] --corner ss_hot --temp -40 --out $out] code output
    puts [join [lmap line [split $output \n] {string cat "    " $line}] \n]
    list $code [regexp {^ss_hot at -40 C: res high, sheet 2300 ohm/sq, tc1 -2.6200e-03 /C .* k 1.181708\n  XSHORT +1.41 x 3 um -> \S+ x \S+ um\n  XLONG +1.41 x 100 um -> \S+ x \S+ um\nwrote } $output] \
        [regexp {XLONG long 0 0 sky130_fd_pr__res_xhigh_po w=\S+ l=\S+} [read_bytes $out]]
} -result {0 1 1}

test bgr-command-default-out "bgr stretch names its output after the netlist, corner and temperature" -body {
    set netlist [file join $work default_units.spice]
    file copy -force [case units.spice] $netlist
    lassign [run_command bgr stretch --netlist $netlist --corner tt] code output
    list $code [file exists [file join $work default_units.tt.27C.spice]]
} -result {0 1}

test bgr-command-missing-netlist "a netlist that is not there fails with its name" -body {
    run_command bgr stretch --netlist [file join $work nowhere.spice] --corner tt
} -match glob -result {1 {nascent-sizer: netlist */nowhere.spice cannot be read}}

test bgr-command-unknown-corner "a corner that the limits file does not hold fails" -body {
    run_command bgr stretch --netlist [case units.spice] --corner hot --out [file join $work unknown.spice]
} -match glob -result {1 {nascent-sizer: limits file */bgr.limits.toml has no corner 'hot'}}

test bgr-command-no-netlist "bgr stretch without --netlist fails" -body {
    run_command bgr stretch --corner tt
} -result {1 {nascent-sizer: bgr stretch needs --netlist}}

test bgr-command-bad-temp "a temperature that is not a number fails" -body {
    run_command bgr stretch --netlist [case units.spice] --corner tt --temp hot
} -result {1 {nascent-sizer: --temp needs a temperature in C, not 'hot'}}

test bgr-command-in-place "the netlist itself as the output is refused" -body {
    set netlist [file join $work in_place.spice]
    file copy -force [case units.spice] $netlist
    list [run_command bgr stretch --netlist $netlist --corner tt --out $netlist] \
        [expr {[read_bytes $netlist] eq [read_bytes [case units.spice]]}]
} -match glob -result {{1 {nascent-sizer: --out must not be the netlist itself*}} 1}

test bgr-command-keeps-output "a refused netlist exits 1 and leaves the earlier output" -body {
    set out [write_bytes [file join $work command_kept.spice] "earlier\n"]
    lassign [run_command bgr stretch --netlist [case narrow.spice] --corner tt --out $out] code output
    list $code [string match "nascent-sizer: netlist *narrow.spice: XNARROW: res_xhigh_po w = 1.405 um is refused, *" $output] [read_bytes $out]
} -result {1 1 {earlier
}}

cleanupTests
