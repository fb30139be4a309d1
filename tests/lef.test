# The LEF abstract that layout/lef.tcl reads back from the drawn dac
# needs: extracted

source [file join $::root tests extracted.tcl]

set work [makeDirectory lef_work]
set views [suite_views c]
set layout [file dirname [dict get $views drawn]]
set spicedir [dict get $views spice]

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# exit code, output and the abstract's text of one Magic run of layout/lef.tcl
proc write_lef {name layoutdir spice} {
    set out [file join $::work lef_$name]
    file delete -force $out
    set code [catch {exec env LAYOUT_OUT=$layoutdir SPICE_OUT=$spice LEF_OUT=$out \
        magic -dnull -noconsole -rcfile [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc] \
        [file join $::root layout lef.tcl] < /dev/null 2>@1} output]
    set lef [file join $out dac.lef]
    set text [expr {[file exists $lef] ? [read_text $lef] : ""}]
    list $code $output $text
}

# the schematic folder with dac.spice's port line edited by MAP
proc spice_with {name map} {
    set folder [file join $::work $name]
    file mkdir $folder
    set text [string map $map [read_text [file join $::spicedir dac.spice]]]
    set channel [open [file join $folder dac.spice] w]
    puts -nonewline $channel $text
    close $channel
    return $folder
}

proc pins {text} {
    lmap {- name} [regexp -all -inline -line {^\s*PIN\s+(\S+)\s*$} $text] {set name}
}

test lef-pins "every port of the schematic is a pin, in its order, with metal under an obstruction" -body {
    lassign [write_lef built $layout $spicedir] code output text
    list $code [pins $text] [regexp {\n  OBS\n.*LAYER met1 ;.*LAYER met3 ;} $text] \
        [regexp {CLASS BLOCK ;} $text]
} -result {0 {D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 OUTP OUTN IREF AVDD VDDL VSS} 1 1}

# a port that the layout never labels comes out of Magic without a pin
test lef-port-unlabelled "a schematic port with no label in the layout fails, and no abstract is left" -body {
    set folder [spice_with extra_port {"VDDL VSS" "VDDL VSS VGUARD"}]
    lassign [write_lef extra_port $layout $folder] code output text
    list $code [regexp {are not the schematic.s ports} $output] $text
} -result {1 1 {}}

test lef-no-gds "a missing layout fails" -body {
    lassign [write_lef no_gds [file join $work nowhere] $spicedir] code output text
    list $code [regexp {dac.gds cannot be read} $output] $text
} -result {1 1 {}}

test lef-no-subckt "a schematic without the dac subcircuit fails" -body {
    set folder [spice_with no_subckt {".subckt dac " ".subckt dac_other "}]
    lassign [write_lef no_subckt $layout $folder] code output text
    list $code [regexp {no .subckt dac in the schematic} $output] $text
} -result {1 1 {}}
