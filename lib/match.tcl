# Matching fit of nfet_g5v0d10v5: many copies at a few gate areas, one operating point

source [file join [file dirname [file normalize [info script]]] kit.tcl]
source [file join [file dirname [file normalize [info script]]] ngspice.tcl]

namespace eval match {
    variable device nfet_g5v0d10v5
    variable model msky130_fd_pr__nfet_g5v0d10v5
}

proc match::instance {size copy} {
    return xfit${size}_$copy
}

# Copies of the device at each size (a list of W L pairs in um), gate at 1.2 V and drain at 0.1 V.
proc match::circuit {sizes copies} {
    variable device
    set text "* matching fit devices\nVFITG fitg 0 1.2\nVFITD fitd 0 0.1\n"
    set size 0
    foreach pair $sizes {
        incr size
        lassign $pair w l
        for {set copy 1} {$copy <= $copies} {incr copy} {
            append text "[instance $size $copy] fitd fitg 0 0 sky130_fd_pr__$device w=$w l=$l\n"
        }
    }
    return $text
}

# control lines that print VT, current and gm of every copy
proc match::commands {sizes copies} {
    variable model
    set lines {}
    for {set size 1} {$size <= [llength $sizes]} {incr size} {
        for {set copy 1} {$copy <= $copies} {incr copy} {
            set node @m.[instance $size $copy].$model
            lappend lines "print $node\[vth\] $node\[id\] $node\[gm\]"
        }
    }
    return [join $lines \n]
}

# The draws of every size from ngspice's answer: a list of {w l {vth id gm} ...}.
proc match::draws {lines sizes copies} {
    variable model
    set figures [ngspice::figures $lines]
    set result {}
    set size 0
    foreach pair $sizes {
        incr size
        set draws {}
        for {set copy 1} {$copy <= $copies} {incr copy} {
            set node @m.[instance $size $copy].$model
            set draw {}
            foreach name {vth id gm} {
                set key [string tolower $node\[$name\]]
                if {![dict exists $figures $key]} {
                    return -code error "the matching run printed no $name for copy $copy of [join $pair /] um"
                }
                lappend draw [dict get $figures $key]
            }
            lappend draws $draw
        }
        lappend result [concat $pair [list $draws]]
    }
    return $result
}

proc match::mean {values} {
    expr {[tcl::mathop::+ {*}$values] / double([llength $values])}
}

proc match::deviation {values} {
    set mean [mean $values]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $mean) ** 2}]
    }
    expr {sqrt($sum / ([llength $values] - 1))}
}

# Least-squares slope through the origin of sigma against 1/sqrt(WL), and the rows behind it.
# A_VT in mV um from the spread of VT; A_beta in % um from what the spread of the current holds
# beyond the VT part, (I - mean)/mean + gm/I (VT - mean).
proc match::fit {draws} {
    set rows {}
    set vt_products 0.0
    set beta_products 0.0
    set squares 0.0
    foreach entry $draws {
        lassign $entry w l samples
        if {[llength $samples] < 3} {
            return -code error "the matching fit needs at least 3 copies of [join [list $w $l] /] um, not [llength $samples]"
        }
        set vth [lmap sample $samples {lindex $sample 0}]
        set id [lmap sample $samples {lindex $sample 1}]
        set vt_mean [mean $vth]
        set id_mean [mean $id]
        if {[llength [lmap value $id {expr {$value == 0 ? 1 : [continue]}}]]} {
            return -code error "a copy of [join [list $w $l] /] um carries no current"
        }
        set residuals [lmap sample $samples {
            lassign $sample v i gm
            expr {($i - $id_mean) / $id_mean + $gm / $i * ($v - $vt_mean)}
        }]
        set sigma_vt [deviation $vth]
        set sigma_beta [deviation $residuals]
        set x [expr {1.0 / sqrt($w * $l)}]
        set vt_products [expr {$vt_products + $x * $sigma_vt}]
        set beta_products [expr {$beta_products + $x * $sigma_beta}]
        set squares [expr {$squares + $x * $x}]
        # identical thresholds are told by their printed values, because their mean can carry a rounding error
        lappend rows [dict create w $w l $l copies [llength $samples] same [expr {[llength [lsort -unique -real $vth]] == 1}] \
            sigma_vt_mv [expr {$sigma_vt * 1e3}] sigma_beta_pct [expr {$sigma_beta * 100}]]
    }
    set avt [expr {$vt_products / $squares * 1e3}]
    set abeta [expr {$beta_products / $squares * 100}]
    foreach row $rows {
        if {[dict get $row same]} {
            return -code error "the [dict get $row copies] copies of [dict get $row w]/[dict get $row l] um all have the same VT, so the run drew no mismatch (the plain sections set MC_MM_SWITCH to 0; load the _mm section)"
        }
    }
    return [dict create avt_mv_um $avt abeta_pct_um $abeta rows $rows]
}

# Fails unless the fitted A_VT lies within TOLERANCE_PCT of the model's coefficient.
proc match::judge {fit model tolerance_pct} {
    set avt [dict get $fit avt_mv_um]
    set error [expr {abs($avt - $model) / $model * 100}]
    if {$error > $tolerance_pct} {
        return -code error [format "A_VT %.3f mV um lies %.1f%% from the model's %.3f mV um, outside %s%%" \
            $avt $error $model $tolerance_pct]
    }
    return $error
}

# The draws of one session of CORNER's section (the _mm section unless MISMATCH is 0), one
# operating point.
proc match::sample {corner mismatch seed sizes copies dir {kitfile ""}} {
    set deck "* nascent-sizer match, [dict get $corner name]\n"
    append deck [kit::header $corner $mismatch $seed $kitfile]
    append deck [circuit $sizes $copies]
    set handle [ngspice::open_session [dict get $corner name] $dir $deck [rails::of $corner]]
    set code [catch {
        draws [ngspice::ask $handle "op\n[commands $sizes $copies]"] $sizes $copies
    } result options]
    ngspice::close_session $handle
    return -options $options $result
}

proc match::run {corner mismatch seed sizes copies dir {kitfile ""}} {
    fit [sample $corner $mismatch $seed $sizes $copies $dir $kitfile]
}

proc match::report {fit model terms} {
    set lines [list [format "%-10s %6s %18s %20s" "W/L (um)" copies "sigma(VT) (mV)" "sigma(beta) (%)"]]
    foreach row [dict get $fit rows] {
        lappend lines [format "%-10s %6d %18.3f %20.4f" "[dict get $row w]/[dict get $row l]" \
            [dict get $row copies] [dict get $row sigma_vt_mv] [dict get $row sigma_beta_pct]]
    }
    lappend lines [format "A_VT %.3f mV um (the kit's model: %.3f mV um)" [dict get $fit avt_mv_um] $model]
    if {$terms eq "delvto"} {
        lappend lines [format "A_beta not fitted: the kit's model draws mismatch only in delvto for this device (the current's spread beyond the VT part is %.4f %% um)" [dict get $fit abeta_pct_um]]
    } else {
        lappend lines [format "A_beta %.4f %% um (the kit's model draws mismatch in %s)" [dict get $fit abeta_pct_um] [join $terms {, }]]
    }
    return [join $lines \n]
}
