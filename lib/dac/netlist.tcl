# SPICE netlister of the DAC cells, driven by the sizing record

source [file join [file dirname [info script]] .. netlist.tcl]

namespace eval netlist {
    variable ports {
        dac_unit {D OUTP OUTN VBN VCASC VDRV VDDL VSS}
        dac_ref  {IREF VCASC VDRV VSS}
        dac_bias {IREF VCASC VDRV AVDD VSS}
        dac      {D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 OUTP OUTN IREF AVDD VDDL VSS}
    }
    variable cells {dac_unit dac_ref dac}
}

# the unit cell, or with NAME a unit of the array that the record sizes apart
proc netlist::dac_unit {sizing {name dac_unit}} {
    subckt $name [list \
        [device $sizing M1 m1      "n1 VBN VSS VSS"] \
        [device $sizing M2 switch  "n2p gp n1 VSS"] \
        [device $sizing M3 switch  "n2n gn n1 VSS"] \
        [device $sizing M4 cascode "OUTP VCASC n2p VSS"] \
        [device $sizing M5 cascode "OUTN VCASC n2n VSS"] \
        [device $sizing M6 keepalive "n2p VBN VSS VSS"] \
        [device $sizing M7 keepalive "n2n VBN VSS VSS"] \
        [device $sizing MB1N buf_n "db D VSS VSS"] \
        [device $sizing MB1P buf_p "db D VDDL VDDL"] \
        [device $sizing MB2N buf_n "dd db VSS VSS"] \
        [device $sizing MB2P buf_p "dd db VDDL VDDL"] \
        [device $sizing MD1N drv_n "gp db VSS VSS"] \
        [device $sizing MD1P drv_p "gp db VDRV VDRV"] \
        [device $sizing MD2N drv_n "gn dd VSS VSS"] \
        [device $sizing MD2P drv_p "gn dd VDRV VDRV"]] dac_unit
}

# the cell that unit UNIT of the array is drawn as
proc netlist::unit_cell {sizing unit} {
    expr {$unit in [record::own_units $sizing] ? "dac_unit_$unit" : "dac_unit"}
}

# copy of M1 under an always-on replica switch and a replica cascode, gate from the top of the stack
proc netlist::dac_ref {sizing} {
    subckt dac_ref [list \
        [device $sizing M1 m1      "n1 IREF VSS VSS"] \
        [device $sizing M2 switch  "n2 VDRV n1 VSS"] \
        [device $sizing M4 cascode "IREF VCASC n2 VSS"]]
}

proc netlist::dac_bias {sizing} {
    subckt dac_bias [list \
        [device $sizing MN1 bias_n      "pbias IREF VSS VSS"] \
        [device $sizing MP1 bias_p      "pbias pbias AVDD AVDD"] \
        [device $sizing MP2 bias_p      "VCASC pbias AVDD AVDD"] \
        [device $sizing MC1 vcasc_n     "VCASC VCASC VSS VSS"] \
        [device $sizing MC2 vcasc_cap   "VSS VCASC VSS VSS"] \
        [device $sizing MP3 bias_p      "vgate pbias AVDD AVDD"] \
        [device $sizing MG1 vdrv_follow "vgate vgate vlevel VSS"] \
        [device $sizing MG2 vdrv_level  "vlevel vlevel VSS VSS"] \
        [device $sizing MF1 vdrv_follow "AVDD vgate VDRV VSS"] \
        [device $sizing RL1 vdrv_load   "VDRV VSS VSS"] \
        [device $sizing MC3 vdrv_cap    "VSS VDRV VSS VSS"] \
        [device $sizing MC4 vbn_cap     "VSS IREF VSS VSS"]]
}

# 15 units, a dummy at each end with its gates at VSS, the reference slot and the bias. A unit
# that the record sizes apart gets a subcircuit of its own.
proc netlist::dac {sizing} {
    set body [list "XREF IREF VCASC VDRV VSS dac_ref"]
    for {set k 1} {$k <= 15} {incr k} {
        lappend body "XU$k D$k OUTP OUTN IREF VCASC VDRV VDDL VSS [unit_cell $sizing $k]"
    }
    foreach side {A B} {
        lappend body "XDUMMY$side VSS OUTP OUTN VSS VCASC VDRV VDDL VSS dac_unit"
    }
    lappend body "XBIAS IREF VCASC VDRV AVDD VSS dac_bias"
    set text [subckt dac $body]
    append text \n [dac_bias $sizing]
    foreach unit [record::own_units $sizing] {
        append text \n [dac_unit [record::unit_sizing $sizing $unit] dac_unit_$unit]
    }
    return $text
}

proc netlist::cell {sizing name} {
    variable cells
    if {$name ni $cells} {
        return -code error "no such cell '$name' (cells: [join $cells {, }])"
    }
    set text "* $name, written by bin/nascent-sizer netlist from the sizing record; do not edit\n"
    append text [$name $sizing]
    return $text
}

# The benches' starting point for ngspice: VBN, VDRV and VCASC at the typical corner's predicted
# levels. From there ngspice seldom needs gmin stepping, which is the path by which it reached the
# res_xhigh_po model's states at about 300 V. VBN is the benches' node IREF.
proc netlist::nodeset {sizing} {
    set levels [levels $sizing]
    set text "* nodeset, written by bin/nascent-sizer netlist from the sizing record; do not edit\n"
    append text [nodeset_line [dict create iref [dict get $levels vbn] \
        xdut.vdrv [dict get $levels vdrv] xdut.vcasc [dict get $levels vcasc]]]
}

# the record's predicted VBN, VDRV and VCASC at tt
proc netlist::levels {sizing} {
    set levels {}
    foreach net {vbn vdrv vcasc} {
        if {![dict exists $sizing predicted tt $net]} {
            return -code error "sizing record has no predicted $net at tt to start ngspice from"
        }
        dict set levels $net [dict get $sizing predicted tt $net]
    }
    return $levels
}

# the benches' operating conditions from the record, as .param lines
proc netlist::conditions {sizing} {
    set text "* operating conditions, written by bin/nascent-sizer netlist from the sizing record; do not edit\n"
    append text [conditions::params [dict get $sizing conditions]]
}

# writes every cell's schematic, the benches' nodeset and their operating conditions into DIR,
# each through a temporary file
proc netlist::write {recordfile dir} {
    variable cells
    set sizing [record::read $recordfile]
    set texts {}
    foreach name $cells {
        dict set texts $name.spice [cell $sizing $name]
    }
    dict set texts nodeset.spice [nodeset $sizing]
    dict set texts conditions.spice [conditions $sizing]
    write_texts $dir $texts
}
