# The respin of tests/cases/respin: sized, netlisted and its full scale on the schematic at tt

source [file join $::root lib dac handcalc.tcl]
source [file join $::root lib dac respin.tcl]
source [file join $::root tests command.tcl]

set work [makeDirectory respin_work]
set spec [file join $::root tests cases respin]
set limits [file join $spec dac.limits.toml]
set record [file join $work sizing.tcl]
set spicedir [file join $work spice]

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# the sizing and the netlists, once for the file
set sized [run_command size --limits $limits --conditions [file join $spec conditions.tcl] --out $record \
    --work [file join $work sizing] --jobs 2]
if {[lindex $sized 0] == 0} {
    netlist::write $record $spicedir
}

test respin-sized "the respin sizes, and its record carries the respin's conditions" -body {
    lassign $sized code output
    if {$code} {
        error $output
    }
    puts "    [lsearch -inline [split $output \n] {*wrote*}]"
    list [dict get [record::read $record] conditions] [file exists [file join $spicedir conditions.spice]]
} -result {{unit_current_ua 15 load_ohm 1200 load_ff 150 sample_rate_mhz 200} 1}

test respin-full-scale "the fullscale bench at tt on the respin's schematic gives 15 units within 5%" -body {
    set corner [spice::corner $limits tt]
    set figures [handcalc::bench [file join $::root benches fullscale.sp] $corner $spicedir [file join $work fullscale_tt]]
    set target [conditions::full_scale_ua [dict get [record::read $record] conditions]]
    set full [dict get $figures ifs_ua]
    puts [format "    respin full scale at tt: %.2f uA against 15 units, %.1f uA (%+.2f%%)" $full $target \
        [expr {100.0 * ($full / $target - 1)}]]
    expr {abs($full / $target - 1) <= 0.05}
} -result 1

test respin-differs "the respin's M1 and loads differ from the DAC's own" -body {
    set own [record::read [file join $::root design sizing.tcl]]
    set respin [record::read $record]
    list [expr {[dict get $own devices m1] ne [dict get $respin devices m1]}] \
        [lindex [split [read_text [file join $spicedir conditions.spice]] \n] 1]
} -result {1 {.param iunit=1.5e-05 rload=1200 cload=1.5e-13 tsample=5e-09}}

# the configuration that make respin signs off

test respin-config "the DAC's configuration moved to the respin's limits and build folder" -body {
    set text [respin::config [file join $::root signoff dac.toml] $spec build/respin]
    list [regexp -line {^include = "[^"]*tests/cases/respin/dac.limits.toml"$} $text] \
        [regexp -line {^name = "dac-respin"$} $text] \
        [regexp -line {^name = "dac"$} $text] \
        [regexp {"build/(spice|layout|lef)/} $text] \
        [regexp {\[\[(fault|rebuilt)\]\]} $text] \
        [regexp {"build/respin/spice/conditions.spice"} $text]
} -result {1 1 1 0 0 1}

test respin-config-no-spec "a respin folder without its conditions fails" -body {
    set folder [file join $work spec_without_conditions]
    file mkdir $folder
    file copy -force $limits $folder
    respin::write [file join $::root signoff dac.toml] $folder build/respin [file join $work none.toml]
} -returnCodes error -match glob -result {the respin's conditions.tcl is not in *}

test respin-config-other "a configuration without the DAC's include line fails" -body {
    set other [makeFile "include = \"signoff/other.limits.toml\"\nname = \"dac\"\n" other.toml $work]
    respin::config $other $spec build/respin
} -returnCodes error -match glob -result {*has no include line of the DAC's own to move}

test respin-config-missing "a configuration that is not there fails" -body {
    respin::config [file join $work no_such.toml] $spec build/respin
} -returnCodes error -match glob -result {configuration * cannot be read}
