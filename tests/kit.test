# The kit's sections expanded into their includes, and the coefficients read from the kit

source [file join $::root lib spice.tcl]
source [file join $::root lib ngspice.tcl]

set limits [file join $::root signoff dac.limits.toml]
set combined [file join $::env(PDK_ROOT) sky130A libs.tech combined]
set work [makeDirectory kit_work]

proc includes {text} {
    lmap line [split $text \n] {
        if {![regexp {^\.include (\S+)$} $line -> path]} continue
        file tail $path
    }
}

test section-nokit "a section that the kit file lacks fails" -body {
    kit::section_lines [kit::library] nokit
} -returnCodes error -match glob -result {*sky130.lib.spice has no section 'nokit'}

test section-no-endl "a section without .endl fails" -body {
    kit::section_lines [file join $::root tests cases kit_no_endl.lib.spice] tt
} -returnCodes error -result "kit file [file join $::root tests cases kit_no_endl.lib.spice]: section 'tt' has no .endl"

test section-nested "a section that calls another section fails" -body {
    kit::section [spice::corner $limits tt] 0 [file join $::root tests cases kit_nested_lib.lib.spice]
} -returnCodes error -match glob -result {kit section tt calls another section*}

test section-missing-file "a kit file that cannot be read fails" -body {
    kit::section_lines [file join $::root tests cases no_such_kit.lib.spice] tt
} -returnCodes error -match glob -result {*cannot be read}

test section-without-mm "a kit file without the _mm section fails for a mismatch run" -body {
    kit::section [spice::corner $limits tt] 1 [file join $::root tests cases kit_without_mm.lib.spice]
} -returnCodes error -match glob -result {*has no section 'tt_mm'}

test section-unknown-process "a corner with a process that the kit lacks fails" -body {
    kit::section {name odd process nokit vdd 3.3 temp 27}
} -returnCodes error -match glob -result {corner odd: unknown process 'nokit'*}

test section-ss-hot "ss_hot takes the ss section with the high resistor and capacitor files" -body {
    includes [kit::section [spice::corner $limits ss_hot]]
} -result {parameters_fet_ss.spice parameters_res_high.spice parameters_cap_high.spice models_global.spice models_fet.spice models_bjt.spice models_diodes.spice models_resistors.spice models_capacitors.spice ss.spice specialized_cells.spice res_high__cap_high.spice res_high__cap_high__lin.spice}

test section-tt-mm "the _mm section turns mismatch on and keeps the plain section's files" -body {
    set corner [spice::corner $limits tt]
    set plain [kit::section $corner 0]
    set mismatch [kit::section $corner 1]
    list [regexp -line {^\.param MC_MM_SWITCH=1} $mismatch] [regexp -line {^\.param MC_MM_SWITCH=0} $plain] \
        [expr {[includes $plain] eq [includes $mismatch]}]
} -result {1 1 1}

test section-absolute "every include is an absolute path that exists" -body {
    set missing {}
    foreach line [split [kit::section [spice::corner $limits ff_cold]] \n] {
        if {[regexp {^\.include (\S+)$} $line -> path]
                && ([file pathtype $path] ne "absolute" || ![file readable $path])} {
            lappend missing $path
        }
    }
    set missing
} -result {}

# The expansion against ngspice's own .lib at tt: both decks hold the same two devices.
test section-same-as-lib "the expanded tt section and ngspice's .lib give the same operating point" -body {
    set circuit "XN d g 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4\nXP dp gp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15\n"
    append circuit "VDD vdd 0 3.3\nVG g 0 1.2\nVD d 0 0.6\nVGP gp 0 2.2\nVDP dp 0 2.9\n"
    set control "op\nlet i_n = i(VD)\nlet i_p = i(VDP)\nprint i_n i_p"
    set corner [spice::corner $limits tt]
    set start [clock milliseconds]
    set expanded [ngspice::open_session expanded [file join $work expanded] "* expanded\n[kit::header $corner]$circuit"]
    set expanded_seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    set a [ngspice::figures [ngspice::ask $expanded $control]]
    ngspice::close_session $expanded
    set start [clock milliseconds]
    set library [ngspice::open_session library [file join $work library] "* lib\n.lib [kit::library] tt\n.temp 27\n$circuit"]
    set library_seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    set b [ngspice::figures [ngspice::ask $library $control]]
    ngspice::close_session $library
    puts [format "    model load at tt: %.1f s expanded, %.1f s through .lib (printed, not judged)" \
        $expanded_seconds $library_seconds]
    set same {}
    foreach name {i_n i_p} {
        lappend same [expr {abs([dict get $a $name] - [dict get $b $name]) <= 1e-9 * abs([dict get $b $name])}]
    }
    list $same [expr {[dict get $a i_n] < -1e-6}]
} -result {{1 1} 1}

test avt-from-kit "A_VT is the kit's sw_mm_vth0 of the device, in mV um" -body {
    set channel [open [file join $combined continuous models_global.spice] r]
    set text [read $channel]
    close $channel
    regexp -line {sw_mm_vth0_sky130_fd_pr__nfet_g5v0d10v5\s*=\s*(\S+)} $text -> value
    expr {abs([kit::avt nfet_g5v0d10v5] - $value * 1000) < 1e-9}
} -result 1

test avt-unknown-device "a device that the kit sets no coefficient for fails" -body {
    kit::avt nokit_fet
} -returnCodes error -match glob -result {*sets no sw_mm_vth0_sky130_fd_pr__nokit_fet}

test mismatch-terms "the kit draws mismatch of nfet_g5v0d10v5 in delvto alone" -body {
    kit::mismatch_terms nfet_g5v0d10v5
} -result delvto

test header-unknown-process "the plain header refuses an unknown process" -body {
    spice::header {name odd process nokit vdd 3.3 temp 27}
} -returnCodes error -match glob -result {corner odd: unknown process 'nokit'*}

cleanupTests
