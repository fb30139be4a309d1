# Operating points behind the hand calculation of the sizing notes

source [file join [file dirname [info script]] .. spice.tcl]
source [file join [file dirname [info script]] netlist.tcl]
source [file join [file dirname [info script]] .. rst.tcl]

namespace eval handcalc {
    variable m1 {@m.xdut.xu1.xm1.msky130_fd_pr__nfet_g5v0d10v5}
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
}

proc handcalc::cells {spicedir} {
    set text ""
    foreach name {dac_unit dac_ref dac} {
        set path [file join $spicedir $name.spice]
        if {![file readable $path]} {
            return -code error "schematic $path is missing (run nascent-sizer netlist first)"
        }
        append text ".include [file normalize $path]\n"
    }
    return $text
}

# the includes that the netlister writes beside the schematics for every bench: the nodeset and
# the operating conditions
proc handcalc::includes {spicedir} {
    set text ""
    foreach {name what} {nodeset.spice nodeset conditions.spice "operating conditions"} {
        set path [file join $spicedir $name]
        if {![file readable $path]} {
            return -code error "$what $path is missing (run nascent-sizer netlist first)"
        }
        append text ".include [file normalize $path]\n"
    }
    return $text
}

# the circuit part of a bench deck: every line after the title and ahead of .control
proc handcalc::bench_circuit {benchfile} {
    if {![file readable $benchfile]} {
        return -code error "bench $benchfile cannot be read"
    }
    set channel [open $benchfile r]
    set lines [lrange [split [read $channel] \n] 1 end]
    close $channel
    set end [lsearch -regexp $lines {^\s*\.control}]
    if {$end < 0} {
        return -code error "bench $benchfile has no .control section"
    }
    return [join [lrange $lines 0 $end-1] \n]
}

# whole DAC at full scale, on the fullscale bench's own circuit
proc handcalc::dac_deck {corner spicedir} {
    variable m1
    variable root
    set deck "* hand calculation, full-scale operating point\n"
    append deck [spice::header $corner] [cells $spicedir] [includes $spicedir]
    append deck [bench_circuit [file join $root benches fullscale.sp]]
    append deck {
.control
set num_threads=1
op
}
    append deck "let gm_id = $m1\[gm\] / $m1\[id\]\n"
    append deck "let vdsat = $m1\[vdsat\]\n"
    append deck {let ifs_ua = (v(OUTN) - v(OUTP)) / @rp[resistance] * 1e6
let vbn = v(IREF)
let vcasc = v(XDUT.VCASC)
let vdrv = v(XDUT.VDRV)
let vds_m1 = v(XDUT.XU1.n1)
let vds_switch = v(XDUT.XU1.n2p) - v(XDUT.XU1.n1)
let off_drain = v(XDUT.XU1.n2n)
let iavdd_ua = -i(VAVDD) * 1e6
print gm_id vdsat ifs_ua vbn vcasc vdrv vds_m1 vds_switch off_drain iavdd_ua
.endc
.end
}
    return $deck
}

# reference slot, bias and one unit with OUTP at AVDD - 0.3 V, after NODESET, which starts ngspice
proc handcalc::ratio_circuit {nodeset} {
    set text $nodeset
    append text {
VAVDD AVDD 0 {vdd}
VVDDL VDDL 0 {vddl}
VHIGH DHIGH 0 {vddl}
VOUT OUTP 0 {vdd - 0.3}
VOUTN OUTN 0 {vdd}
IREF AVDD IREF {iunit}
XREF IREF VCASC VDRV 0 dac_ref
XU1 DHIGH OUTP OUTN IREF VCASC VDRV VDDL 0 dac_unit
XBIAS IREF VCASC VDRV AVDD 0 dac_bias
}
}

# the mirror ratio of one unit to the reference slot
proc handcalc::ratio_deck {corner spicedir sizing} {
    set deck "* hand calculation, mirror ratio of one unit to the reference slot\n"
    set levels [netlist::levels $sizing]
    set nodeset [netlist::nodeset_line [dict create IREF [dict get $levels vbn] \
        VDRV [dict get $levels vdrv] VCASC [dict get $levels vcasc]]]
    append deck [spice::header $corner] [cells $spicedir]
    append deck [conditions::params [dict get $sizing conditions]] [ratio_circuit $nodeset]
    append deck {.control
set num_threads=1
op
let ratio = @m.xu1.xm1.msky130_fd_pr__nfet_g5v0d10v5[id] / @iref[dc]
let keepalive_ua = @m.xu1.xm6.msky130_fd_pr__nfet_g5v0d10v5[id] * 1e6
print ratio keepalive_ua
.endc
.end
}
    return $deck
}

# the differential current at full scale from one unit: 15 units at ratio x IREF
proc handcalc::hand_full_scale {ratio conditions} {
    expr {[conditions::full_scale_ua $conditions $record::units] * [dict get $ratio ratio]}
}

# one row per corner: the figures of the full-scale point, sigma(I)/I predicted from gm/I, and the hand full scale
proc handcalc::table {limitsfile recordfile spicedir workdir} {
    set avt [kit::avt nfet_g5v0d10v5]
    set sizing [record::read $recordfile]
    set m1 [record::device $sizing m1]
    set area [expr {[dict get $m1 w] * [dict get $m1 l]}]
    set rows {}
    foreach corner [spice::corners $limitsfile] {
        set name [dict get $corner name]
        puts stderr "hand calculation: $name"
        set point [spice::run [file join $workdir $name dac] [dac_deck $corner $spicedir] [rails::of $corner]]
        set ratio [spice::run [file join $workdir $name ratio] [ratio_deck $corner $spicedir $sizing] [rails::of $corner]]
        foreach key {gm_id vdsat ifs_ua vbn vcasc vdrv vds_m1 vds_switch off_drain iavdd_ua} {
            if {![dict exists $point $key]} {
                return -code error "corner $name: the operating point printed no $key"
            }
        }
        foreach key {ratio keepalive_ua} {
            if {![dict exists $ratio $key]} {
                return -code error "corner $name: the mirror-ratio run printed no $key"
            }
        }
        set row [dict create corner $name]
        foreach key {gm_id vdsat ifs_ua vbn vcasc vdrv vds_m1 vds_switch off_drain iavdd_ua} {
            dict set row $key [dict get $point $key]
        }
        dict set row sigma_pct [expr {100.0 * [dict get $point gm_id] * $avt * 1e-3 / sqrt($area)}]
        dict set row ratio [dict get $ratio ratio]
        dict set row keepalive_ua [dict get $ratio keepalive_ua]
        dict set row hand_ifs_ua [hand_full_scale $ratio [dict get $sizing conditions]]
        lappend rows $row
    }
    return $rows
}

# A bench deck run outside signoff on the schematic: its title line kept, the header and cells added
# after it. HEADER, for example a mismatch section with its seed, stands for the corner's plain one.
proc handcalc::bench {benchfile corner spicedir workdir {header ""}} {
    set lines [split [spice::bench_text $benchfile] \n]
    set deck [lindex $lines 0]\n
    if {$header eq ""} {
        set header [spice::header $corner]
    }
    append deck $header [cells $spicedir] [includes $spicedir]
    append deck [join [lrange $lines 1 end] \n]
    return [spice::run $workdir $deck]
}

proc handcalc::format_table {rows} {
    set columns {
        corner     Corner           %s
        gm_id      "gm/I (1/V)"     %.2f
        sigma_pct  "sigma(I)/I (%)" %.2f
        vdsat      "VDSAT M1 (V)"   %.3f
        vds_m1     "VDS M1 (V)"     %.3f
        vds_switch "VDS switch (V)" %.3f
        vbn        "VBN (V)"        %.3f
        vcasc      "VCASC (V)"      %.3f
        vdrv       "VDRV (V)"       %.3f
        off_drain  "Off drain (V)"  %.3f
        ratio      "Ratio"          %.4f
        keepalive_ua "Keep-alive (uA)" %.3f
        hand_ifs_ua "15 x ratio x IREF" %.1f
        ifs_ua     "Full scale (uA)" %.1f
        iavdd_ua   "AVDD (uA)"      %.1f
    }
    return [rst::table $columns $rows]
}

# The 3.3 V supply current at CORNER as the sizing record's operating point gives it, in uA: the
# loads carry every unit, each its M1 current (ratio x IREF) and both keep-alive currents, and the
# bias carries its four branches. Returns a dict of loads_ua, bias_ua and total_ua.
proc handcalc::supply_from_record {sizing corner} {
    set units $record::units
    set iref_ua [dict get $sizing conditions unit_current_ua]
    set figures {}
    foreach key {ratio keep_on_ua keep_off_ua i_mirror_ua i_vcasc_ua i_vgate_ua i_follower_ua} {
        if {![dict exists $sizing predicted $corner $key]} {
            return -code error "sizing record has no predicted $key at $corner"
        }
        dict set figures $key [dict get $sizing predicted $corner $key]
    }
    dict with figures {
        set loads [expr {$units * ($ratio * $iref_ua + $keep_on_ua + $keep_off_ua)}]
        set bias [expr {$i_mirror_ua + $i_vcasc_ua + $i_vgate_ua + $i_follower_ua}]
    }
    dict create loads_ua $loads bias_ua $bias total_ua [expr {$loads + $bias}]
}
