# The xschem symbol of the dac and its full-scale testbench

source [file join $::root lib dac symbol.tcl]

set limits [file join $::root signoff dac.limits.toml]
set views [file join $::root views]
set cases [file join $::root tests cases views]
set symbolfile [file join $views dac.sym]
set testbench [file join $views dac_tb.sch]
set work [makeDirectory xschem_symbol_work]

# The schematic is built here rather than read from the suite's shared runs, because that
# preparation runs every corner and this file needs only the netlist.
set spicedir [file join $work spice]
exec tclsh [file join $::root bin nascent-sizer] netlist --out $spicedir
set cellfile [file join $spicedir dac.spice]
set ports {D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 OUTP OUTN IREF AVDD VDDL VSS}

proc case {name} {
    file join $::cases $name
}

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# the views and the cases on the library path
proc netlist_of {schematic name} {
    symbol::netlist $schematic [file join $::work $name] [list $::views $::cases]
}

# a copy of the testbench in the work folder whose dac instance uses SYMBOL
proc testbench_with {symbol name} {
    set text [read_text $::testbench]
    if {[string first "C {dac.sym} " $text] < 0} {
        error "testbench $::testbench places no dac.sym"
    }
    set folder [file join $::work $name]
    file mkdir $folder
    write_text [file join $folder dac_tb.sch] [string map [list "C {dac.sym} " "C {$symbol} "] $text]
}

# a copy of the symbol with its text changed by MAP
proc symbol_with {map name} {
    write_text [file join $::work $name] [string map $map [read_text $::symbolfile]]
}

proc within {value reference limit} {
    expr {abs($value - $reference) <= $limit * abs($reference)}
}

# the symbol and the testbench

test symbol-pins "the symbol's pins and directions" -body {
    symbol::pins $symbolfile
} -result [list {*}[lmap k {1 2 3 4 5 6 7 8 9 10 11 12 13 14 15} {list D$k in}] \
    {OUTP out} {OUTN out} {IREF in} {AVDD inout} {VDDL inout} {VSS inout}]

test symbol-check "the symbol and the testbench's instance match subcircuit dac" -body {
    set ::netlist [netlist_of $testbench testbench]
    symbol::check $symbolfile $::netlist XDUT $cellfile dac
} -result $ports

test testbench-no-paths "the testbench names no file, kit section or absolute path" -body {
    set text [read_text $testbench]
    list [regexp -nocase {\.(include|lib)\M} $text] [regexp {(^|[\s"=])/\w+/} $text] [regexp -nocase {sky130|PDK_ROOT} $text]
} -result {0 0 0}

test symbol-netlist-instance "the testbench calls dac on nets named after its ports" -body {
    symbol::instance $::netlist XDUT
} -result [dict create nodes $ports cell dac]

# The same circuit as the fullscale bench, so the two agree to within solver tolerance and 0.1% is
# wide. The testbench's own rails guard must have run.
test fullscale-tt "the testbench at tt against the fullscale bench, within 0.1%" -body {
    set corner [spice::corner $limits tt]
    set dir [file join $work testbench_tt]
    set figures [spice::run $dir [symbol::testbench_deck $::netlist $corner $spicedir]]
    set bench [handcalc::bench [file join $::root benches fullscale.sp] $corner $spicedir [file join $work bench_tt]]
    set value [dict get $figures ifs_ua]
    set reference [dict get $bench ifs_ua]
    puts [format "    full scale at tt: testbench %.4f uA, fullscale bench %.4f uA, difference %.2e" \
        $value $reference [expr {($value - $reference) / $reference}]]
    list [within $value $reference 1e-3] [regexp -line {^rails guard: inside:} [read_text [file join $dir run.log]]] \
        [within [expr {[dict get $figures ioutp_ua] - [dict get $figures ioutn_ua]}] $value 1e-6]
} -result {1 1 1}

test fullscale-limit "0.1% passes and just past it fails" -body {
    list [within 1001.0 1000.0 1e-3] [within 999.0 1000.0 1e-3] [within 1001.1 1000.0 1e-3] [within 998.9 1000.0 1e-3]
} -result {1 1 0 0}

# pins out of order

test swapped-symbol "OUTP and OUTN exchanged in the symbol fail" -body {
    symbol::check_pins [case dac_pins_swapped.sym] $cellfile dac
} -returnCodes error -result "symbol [case dac_pins_swapped.sym]: pin 16 is OUTN where subcircuit dac has OUTP"

test swapped-netlist "OUTP and OUTN exchanged fail through the testbench's netlist" -body {
    set copy [netlist_of [testbench_with dac_pins_swapped.sym swapped] swapped]
    symbol::check_instance $copy XDUT $cellfile dac
} -returnCodes error -match glob -result "instance XDUT in */swapped/dac_tb.spice: node 16 is OUTN where subcircuit dac has OUTP"

test swapped-first-symbol "D1 and D2 exchanged in the symbol fail" -body {
    symbol::check_pins [case dac_pins_swapped_first.sym] $cellfile dac
} -returnCodes error -result "symbol [case dac_pins_swapped_first.sym]: pin 1 is D2 where subcircuit dac has D1"

test swapped-first-netlist "D1 and D2 exchanged fail through the testbench's netlist" -body {
    set copy [netlist_of [testbench_with dac_pins_swapped_first.sym swapped_first] swapped_first]
    symbol::check_instance $copy XDUT $cellfile dac
} -returnCodes error -match glob -result "instance XDUT in */dac_tb.spice: node 1 is D2 where subcircuit dac has D1"

test swapped-last-symbol "VDDL and VSS exchanged in the symbol fail" -body {
    symbol::check_pins [case dac_pins_swapped_last.sym] $cellfile dac
} -returnCodes error -result "symbol [case dac_pins_swapped_last.sym]: pin 20 is VSS where subcircuit dac has VDDL"

test swapped-last-netlist "VDDL and VSS exchanged fail through the testbench's netlist" -body {
    set copy [netlist_of [testbench_with dac_pins_swapped_last.sym swapped_last] swapped_last]
    symbol::check_instance $copy XDUT $cellfile dac
} -returnCodes error -match glob -result "instance XDUT in */dac_tb.spice: node 20 is VSS where subcircuit dac has VDDL"

test swapped-ports "the subcircuit with OUTP and OUTN exchanged fails against the symbol" -body {
    set text [string map {" OUTP OUTN IREF" " OUTN OUTP IREF"} [read_text $cellfile]]
    symbol::check_pins $symbolfile [write_text [file join $work swapped_ports.spice] $text] dac
} -returnCodes error -result "symbol $symbolfile: pin 16 is OUTP where subcircuit dac has OUTN"

test swapped-both "the symbol and the subcircuit swapped alike pass" -body {
    set text [string map {" OUTP OUTN IREF" " OUTN OUTP IREF"} [read_text $cellfile]]
    set file [write_text [file join $work swapped_alike.spice] $text]
    lrange [symbol::check_pins [case dac_pins_swapped.sym] $file dac] 15 16
} -result {OUTN OUTP}

# pin counts

test pins-one-short "a symbol without its last pin fails" -body {
    set file [symbol_with [list "B 5 -2.5 197.5 2.5 202.5 {name=VSS dir=inout}\n" ""] no_vss.sym]
    symbol::check_pins $file $cellfile dac
} -returnCodes error -match glob -result "symbol */no_vss.sym: 20 pins where subcircuit dac has 21 ports, the first missing being VSS"

test pins-one-extra "a symbol with one pin more fails" -body {
    set line "B 5 -2.5 197.5 2.5 202.5 {name=VSS dir=inout}\n"
    set file [symbol_with [list $line "$line[string map {VSS VSUB} $line]"] vsub.sym]
    symbol::check_pins $file $cellfile dac
} -returnCodes error -match glob -result "symbol */vsub.sym: 22 pins where subcircuit dac has 21 ports, the first extra being VSUB"

test nodes-one-short "an instance line without its last node fails" -body {
    set text [string map {" VDDL VSS dac" " VDDL dac"} [read_text $::netlist]]
    symbol::check_instance [write_text [file join $work no_vss.spice] $text] XDUT $cellfile dac
} -returnCodes error -match glob -result "instance XDUT in */no_vss.spice: 20 nodes where subcircuit dac has 21 ports, the first missing being VSS"

# inputs missing or garbled

test symbol-missing "a missing symbol fails" -body {
    symbol::check_pins [case no_such_dac.sym] $cellfile dac
} -returnCodes error -result "symbol [case no_such_dac.sym] cannot be read"

test symbol-pin-no-name "a pin box without a name fails" -body {
    symbol::pins [case dac_pin_no_name.sym]
} -returnCodes error -result "symbol [case dac_pin_no_name.sym] is garbled: pin box 5 has no name"

test symbol-pin-no-dir "a pin box without a direction fails" -body {
    symbol::pins [symbol_with {"{name=OUTN dir=out}" "{name=OUTN}"} no_dir.sym]
} -returnCodes error -match glob -result "symbol */no_dir.sym is garbled: pin box 17 has no dir"

test symbol-pin-bad-dir "a pin with a direction xschem does not know fails" -body {
    symbol::pins [symbol_with {"{name=IREF dir=in}" "{name=IREF dir=sink}"} bad_dir.sym]
} -returnCodes error -match glob -result "symbol */bad_dir.sym is garbled: pin IREF has dir=sink, not in, out or inout"

test symbol-pin-twice "a pin drawn twice fails" -body {
    symbol::pins [symbol_with {"{name=D2 dir=in}" "{name=D1 dir=in}"} twice.sym]
} -returnCodes error -match glob -result "symbol */twice.sym is garbled: pin D1 is drawn twice"

test symbol-pin-number "a symbol ordered by sim_pinnumber is refused" -body {
    symbol::pins [symbol_with {"{name=D1 dir=in}" "{name=D1 dir=in sim_pinnumber=2}"} numbered.sym]
} -returnCodes error -match glob -result "symbol */numbered.sym orders its pins by sim_pinnumber (pin D1), which is not read here"

test symbol-unbalanced "a symbol cut off inside a record fails" -body {
    set text [read_text $symbolfile]
    symbol::pins [write_text [file join $work cut.sym] [string range $text 0 [string first "dir=in" $text]]]
} -returnCodes error -match glob -result "symbol */cut.sym is garbled: its braces do not balance"

test symbol-cut-short "a symbol whose last record lacks fields fails" -body {
    symbol::pins [write_text [file join $work short.sym] "[read_text $symbolfile]L 4 0 0 10\n"]
} -returnCodes error -match glob -result "symbol */short.sym is garbled: its last record L is cut short"

test symbol-unknown-record "an unknown record fails" -body {
    symbol::pins [write_text [file join $work unknown.sym] "[read_text $symbolfile]* a comment line\n"]
} -returnCodes error -match glob -result "symbol */unknown.sym is garbled: unknown record '\\*'"

test symbol-not-xschem "a SPICE file read as a symbol fails" -body {
    symbol::pins $cellfile
} -returnCodes error -result "symbol $cellfile is not an xschem file: it does not begin with v {xschem version=...}"

test symbol-no-pins "a symbol without pins fails" -body {
    symbol::pins [write_text [file join $work no_pins.sym] "v {xschem version=3.4.7 file_version=1.2}\nK {type=primitive}\nL 4 0 0 10 0 {}\n"]
} -returnCodes error -match glob -result "symbol */no_pins.sym has no pins"

test ports-no-subckt "a SPICE file without subcircuit dac fails" -body {
    symbol::check_pins $symbolfile [file join $spicedir dac_unit.spice] dac
} -returnCodes error -result "SPICE file [file join $spicedir dac_unit.spice] has no subcircuit dac"

test ports-missing "a missing SPICE file fails" -body {
    symbol::ports [file join $work no_such.spice] dac
} -returnCodes error -match glob -result "SPICE file */no_such.spice cannot be read"

test ports-continued "ports continued on + lines are read in order" -body {
    symbol::ports [write_text [file join $work continued.spice] "* cell\n.subckt dac A B\n+ C D w=1\n.ends\n"] DAC
} -result {A B C D}

test ports-twice "a subcircuit defined twice fails" -body {
    symbol::ports [write_text [file join $work twice.spice] "[read_text $cellfile]\n.subckt dac A B\n.ends\n"] dac
} -returnCodes error -match glob -result "SPICE file */twice.spice defines subcircuit dac 2 times"

test instance-missing "a netlist without the instance fails" -body {
    set text [string map {"XDUT " "XOTHER "} [read_text $::netlist]]
    symbol::check_instance [write_text [file join $work no_instance.spice] $text] XDUT $cellfile dac
} -returnCodes error -match glob -result "netlist */no_instance.spice has no instance XDUT"

test instance-other-cell "an instance of another subcircuit fails" -body {
    set text [string map {" VSS dac\n" " VSS dac_copy\n"} [read_text $::netlist]]
    symbol::check_instance [write_text [file join $work other_cell.spice] $text] XDUT $cellfile dac
} -returnCodes error -match glob -result "netlist */other_cell.spice: instance XDUT calls dac_copy, not dac"

test instance-defined "a netlist that defines dac itself fails" -body {
    set text "[read_text $::netlist]\n.subckt dac $ports\n.ends\n"
    symbol::check_instance [write_text [file join $work defined.spice] $text] XDUT $cellfile dac
} -returnCodes error -match glob -result "netlist */defined.spice defines subcircuit dac itself, where it must only call it"

# xschem itself

test xschem-missing "a missing xschem fails" -setup {
    set program $symbol::program
    set symbol::program [file join $work no_such_xschem]
} -body {
    symbol::netlist $testbench [file join $work no_xschem]
} -cleanup {
    set symbol::program $program
} -returnCodes error -match glob -result "xschem (*/no_such_xschem) is not installed or not on PATH, so $testbench cannot be netlisted"

test xschem-dead "an xschem that exits 1 fails" -setup {
    set program $symbol::program
    set symbol::program [case fake_xschem/dead/xschem]
} -body {
    symbol::netlist $testbench [file join $work dead]
} -cleanup {
    set symbol::program $program
} -returnCodes error -match glob -result "xschem exits with code 1 on $testbench: 'xschem: cannot start' (log */dead/xschem.log)"

test xschem-quiet "an xschem that writes no netlist fails" -setup {
    set program $symbol::program
    set symbol::program [case fake_xschem/quiet/xschem]
} -body {
    symbol::netlist $testbench [file join $work quiet]
} -cleanup {
    set symbol::program $program
} -returnCodes error -match glob -result "xschem wrote no netlist */quiet/dac_tb.spice for $testbench (log */quiet/xschem.log)"

test xschem-symbol-missing "a testbench whose symbol is not on the library path fails" -body {
    netlist_of [testbench_with no_such_dac.sym no_symbol] no_symbol
} -returnCodes error -match glob -result "xschem finds no symbol no_such_dac.sym for */no_symbol/dac_tb.sch (log *)"

test xschem-schematic-missing "a missing schematic fails" -body {
    netlist_of [file join $work no_such_tb.sch] no_schematic
} -returnCodes error -match glob -result "schematic */no_such_tb.sch cannot be read"

cleanupTests
