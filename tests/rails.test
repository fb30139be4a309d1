# The rails guard on ngspice operating points, and review case R12

source [file join $::root lib dac handcalc.tcl]

set limits [file join $::root signoff dac.limits.toml]
set command [file join $::root bin nascent-sizer]
source [file join $::root tests command.tcl]
set work [makeDirectory rails_work]

proc case {name} {
    file join $::root tests cases $name
}

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc write_text {path text} {
    set channel [open $path.tmp w]
    puts -nonewline $channel $text
    close $channel
    file rename -force $path.tmp $path
}

# error code and message of SCRIPT, or "passed" and its result
proc failure {script} {
    if {![catch {uplevel 1 $script} message options]} {
        return [list passed $message]
    }
    list [dict get $options -errorcode] $message
}

# an operating point of NODE VALUE pairs, as read_raw returns it
proc operating_point {args} {
    set variables {}
    set values {}
    foreach {node value} $args {
        lappend variables [list v($node) voltage]
        lappend values $value
    }
    dict create plot "Operating Point" variables $variables points [list $values]
}

# the nodes outside, each as {NODE VALUE POINT} with the value in %g
proc outside {raw low high {except {}}} {
    lmap entry [dict get [rails::check $raw $low $high $except] outside] {
        lassign $entry node value point
        list $node [format %g $value] $point
    }
}

# value of NAME at POINT of RAW
proc reading {raw name {point 0}} {
    set index [lsearch -exact -index 0 [dict get $raw variables] $name]
    if {$index < 0} {
        error "no variable $name"
    }
    lindex [dict get $raw points] $point $index
}

# A divider with a diode, so its operating point comes out of Newton iterations rather than a
# ratio, written once in binary and once in ASCII, and a transient from that point.
set reader [file join $work reader]
spice::run $reader {* rails reader
V1 top 0 3
R1 top mid 1k
D1 mid 0 dmod
C1 mid 0 1p
.model dmod d
.control
set num_threads=1
op
write op.raw
set filetype=ascii
write op_ascii.raw
unset filetype
tran 10p 1n
write tran.raw
.endc
.end}

# reader

test reader-ascii-op "an ASCII operating point is read whole" -body {
    rails::read_raw [case rails_op.raw]
} -result {plot {Operating Point} variables {{v(avdd) voltage} {v(iref) voltage} {v(outp) voltage} {i(vavdd) current}} points {{3.000000000000000e+00 1.200000000000000e+00 2.700000000000000e+00 -1.300000000000000e-03}}}

test reader-ascii-dc "every point of an ASCII dc sweep is read" -body {
    set raw [rails::read_raw [case rails_dc.raw]]
    list [dict get $raw plot] [lmap variable [dict get $raw variables] {lindex $variable 0}] \
        [lmap values [dict get $raw points] {format %g [lindex $values 2]}]
} -result {{DC transfer characteristic} {v(v-sweep) v(avdd) v(in) v(out) i(vin)} {0 5 10 15}}

test reader-binary "a binary operating point reads the same as its ASCII copy" -body {
    set binary [rails::read_raw [file join $reader op.raw]]
    set ascii [rails::read_raw [file join $reader op_ascii.raw]]
    set same [lmap name {v(top) v(mid) i(v1)} {
        expr {abs([reading $binary $name] - [reading $ascii $name]) <= 1e-12 * abs([reading $ascii $name])}
    }]
    list [dict get $binary plot] [dict get $binary variables] $same [expr {[reading $binary v(mid)] > 0.4 && [reading $binary v(mid)] < 0.9}]
} -result {{Operating Point} {{v(top) voltage} {v(mid) voltage} {i(v1) current}} {1 1 1} 1}

test reader-transient "a transient gives one point, its DC point, equal to the operating point" -body {
    set operating [rails::read_raw [file join $reader op.raw]]
    set transient [rails::read_raw [file join $reader tran.raw]]
    regexp -line {^No. Points: (\d+)$} [read_text [file join $reader tran.raw]] -> written
    list [dict get $transient plot] [expr {$written > 10}] [llength [dict get $transient points]] [lmap name {v(top) v(mid)} {
        expr {abs([reading $transient $name] - [reading $operating $name]) < 1e-9}
    }]
} -result {{Transient Analysis} 1 1 {1 1}}

test reader-missing "a file that is not there fails" -body {
    failure {rails::read_raw [file join $work nowhere.raw]}
} -match glob -result {{RAILS UNREAD} {raw file */nowhere.raw: *}}

test reader-no-values "a header without values fails" -body {
    failure {rails::read_raw [case rails_no_values.raw]}
} -match glob -result {{RAILS UNREAD} {raw file */rails_no_values.raw: has no Binary: or Values: section}}

test reader-points-few "one point fewer than No. Points names fails" -body {
    failure {rails::read_raw [case rails_points_few.raw]}
} -match glob -result {{RAILS UNREAD} {raw file */rails_points_few.raw: holds 18 words of values, not the 24 of 4 points}}

test reader-points-many "one point more than No. Points names fails" -body {
    failure {rails::read_raw [case rails_points_many.raw]}
} -match glob -result {{RAILS UNREAD} {raw file */rails_points_many.raw: holds 24 words of values, not the 18 of 3 points}}

test reader-variable-garbled "a variable line run into its type fails" -body {
    failure {rails::read_raw [case rails_variable_garbled.raw]}
} -match glob -result {{RAILS UNREAD} {raw file */rails_variable_garbled.raw: variable line '2*v(outp)voltage' is not 'INDEX NAME TYPE'}}

test reader-not-number "a value that is not a number fails" -body {
    failure {rails::read_raw [case rails_not_number.raw]}
} -match glob -result {{RAILS UNREAD} {raw file */rails_not_number.raw: holds '2.7000000000000O0e+00', not a number}}

test reader-nan "a value of nan fails" -body {
    failure {rails::read_raw [case rails_nan.raw]}
} -match glob -result {{RAILS UNREAD} {raw file */rails_nan.raw: holds 'nan', not a number}}

test reader-complex "a complex plot fails" -body {
    failure {rails::read_raw [case rails_complex.raw]}
} -match glob -result {{RAILS UNREAD} {raw file */rails_complex.raw: holds a complex plot, not a real one}}

test reader-truncated "a binary transient cut short by four bytes fails, though only its first point is used" -body {
    set cut [file join $work tran_cut.raw]
    file copy -force [file join $reader tran.raw] $cut
    set channel [open $cut r+]
    chan truncate $channel [expr {[file size $cut] - 4}]
    close $channel
    failure {rails::read_raw $cut}
} -match glob -result {{RAILS UNREAD} {raw file */tran_cut.raw: holds * bytes of values, not the * of * points}}

# check

test check-margin-top "a node 99 mV above the top rail passes and one 101 mV above fails" -body {
    list [outside [operating_point avdd 3.0 outp 3.099] 0 3.0] [outside [operating_point avdd 3.0 outp 3.101] 0 3.0]
} -result {{} {{outp 3.101 0}}}

test check-margin-bottom "a node 99 mV below ground passes and one 101 mV below fails" -body {
    list [outside [operating_point avdd 3.0 outn -0.099] 0 3.0] [outside [operating_point avdd 3.0 outn -0.101] 0 3.0]
} -result {{} {{outn -0.101 0}}}

# bias sits at 2.7 V while AVDD is swept 2.5 ... 3.5 V, so it is outside at the first point only
test check-top-per-point "the top rail is read from its node at every point" -body {
    set raw [rails::read_raw [case rails_supply.raw]]
    list [outside $raw 0 avdd] [outside $raw 0 AVDD] [outside $raw 0 3.5]
} -result {{{bias 2.7 0}} {{bias 2.7 0}} {}}

test check-except "a stimulus node named in EXCEPT is left out" -body {
    set raw [rails::read_raw [case rails_dc.raw]]
    list [outside $raw 0 avdd] [outside $raw 0 avdd {in}] [dict get [rails::check $raw 0 avdd {in}] checked]
} -result {{{in 15 3} {in 10 2} {in 5 1}} {} 2}

test check-sweep-scale "the scale of a 0 ... 15 V sweep is not checked, unlike the first node of an operating point" -body {
    set raw [rails::read_raw [case rails_dc.raw]]
    set renamed [dict replace $raw plot "Operating Point"]
    list [outside $raw 0 3.0 {in}] [outside $renamed 0 3.0 {in}]
} -result {{} {{v-sweep 15 3} {v-sweep 10 2} {v-sweep 5 1}}}

test check-farthest-first "two nodes outside are listed farthest first, whichever stands first in the file" -body {
    lmap name {rails_two_outside.raw rails_two_outside_swapped.raw} {
        outside [rails::read_raw [case $name]] 0 avdd
    }
} -result {{{xdut.vdrv 300 0} {xdut.vcasc 5 0}} {{xdut.vdrv 300 0} {xdut.vcasc 5 0}}}

test check-guard-outside "the guard fails on a node outside and names the farthest first" -body {
    lmap name {rails_two_outside.raw rails_two_outside_swapped.raw} {
        failure {rails::guard [case $name] 0 avdd}
    }
} -match glob -result {{{RAILS OUTSIDE} {operating point outside the rails in */rails_two_outside.raw: outside: 2 readings of 4 nodes at 1 points lie outside the rails 0 V ... avdd with 0.1 V margin and the farthest are xdut.vdrv at 300 V at point 0 then xdut.vcasc at 5 V at point 0}} {{RAILS OUTSIDE} {operating point outside the rails in */rails_two_outside_swapped.raw: outside: 2 readings of 4 nodes at 1 points lie outside the rails 0 V ... avdd with 0.1 V margin and the farthest are xdut.vdrv at 300 V at point 0 then xdut.vcasc at 5 V at point 0}}}

test check-guard-inside "the guard passes an operating point inside and names its lowest and highest node" -body {
    rails::guard [case rails_op.raw] 0 avdd
} -result {inside: 3 nodes at 1 points from 1.2 V at iref to 3 V at avdd within the rails 0 V ... avdd with 0.1 V margin}

test check-top-missing "a top-rail node that the plot lacks fails" -body {
    failure {rails::guard [case rails_op.raw] 0 dvdd}
} -match glob -result {{RAILS UNREAD} {raw file */rails_op.raw: the Operating Point plot has no node dvdd to take the top rail from}}

test check-no-voltage "a sweep whose only voltage is its scale fails" -body {
    failure {rails::guard [case rails_currents.raw] 0 3.0}
} -match glob -result {{RAILS UNREAD} {raw file */rails_currents.raw: the DC transfer characteristic plot holds no node voltage}}

test check-unknown-plot "a plot without DC points fails" -body {
    list [failure {rails::guard [case rails_noise.raw] 0 3.0}] \
        [failure {rails::check [dict replace [operating_point avdd 3.0] plot "AC Analysis"] 0 3.0}]
} -match glob -result {{{RAILS UNREAD} {raw file */rails_noise.raw: a Noise Spectral Density Curves plot holds no DC point that the rails guard knows}} {* {a AC Analysis plot holds no DC point that the rails guard knows}}}

test check-rails-of-corner "a corner's rails are ground and its vdd" -body {
    rails::of [spice::corner $limits ss_hot]
} -result {0 3.0}

# watched control lines

test watched-commands "a write follows every op, dc and tran and nothing else" -body {
    rails::watched "set num_threads=1\nop\noption reltol=1e-4\nlet dc_gain = 1\n  dc VCODE 0 15 1\necho tran next\ntran 2p 10n\nprint tran_time" w
} -result [list "set num_threads=1\nop\nwrite w0.raw\noption reltol=1e-4\nlet dc_gain = 1\n  dc VCODE 0 15 1\nwrite w1.raw\necho tran next\ntran 2p 10n\nwrite w2.raw\nprint tran_time" {w0.raw w1.raw w2.raw} {{Operating Point} {DC transfer characteristic} {Transient Analysis}}]

# ngspice takes its commands in any case, so OP runs an operating point as op does
test watched-upper-case "an analysis written in capitals is watched as well" -body {
    rails::watched "OP\nDc VCODE 0 15 1\nTRAN 2p 10n" w
} -result [list "OP\nwrite w0.raw\nDc VCODE 0 15 1\nwrite w1.raw\nTRAN 2p 10n\nwrite w2.raw" {w0.raw w1.raw w2.raw} {{Operating Point} {DC transfer characteristic} {Transient Analysis}}]

# the diode dc1 and the transmission line tran sit in the netlist, where no write belongs
test watched-deck "only the control section of a deck is watched" -body {
    set netlist "* watched deck\nVIN in 0 1\nRS in out 1k\ndc1 out 0 dmod\ntran out 0 far 0 z0=50 td=1n\nRL far 0 50\n.model dmod d\n.op\n"
    rails::watched_deck "$netlist.control\nset num_threads=1\nop\nprint v(out)\n.endc\n.end\n" w
} -result [list "* watched deck\nVIN in 0 1\nRS in out 1k\ndc1 out 0 dmod\ntran out 0 far 0 z0=50 td=1n\nRL far 0 50\n.model dmod d\n.op\n.control\nset num_threads=1\nop\nwrite w0.raw\nprint v(out)\n.endc\n.end\n" w0.raw {{Operating Point}}]

test watched-deck-no-control "a deck without a control section fails" -body {
    rails::watched_deck "* no control\nVIN in 0 1\nRL in 0 1k\n.op\n.end\n" w
} -returnCodes error -result {the deck has no .control ... .endc section to watch}

# command

test command-inside "an operating point inside prints inside: and exits 0" -body {
    run_command rails [case rails_op.raw]
} -match glob -result {0 {inside: 3 nodes at 1 points from 1.2 V at iref to 3 V at avdd within *}}

test command-outside "a node outside prints outside: with the node and exits 1" -body {
    run_command rails [case rails_two_outside.raw]
} -match glob -result {1 {outside: 2 readings of 4 nodes at 1 points * the farthest are xdut.vdrv at 300 V at point 0 then xdut.vcasc at 5 V at point 0}}

test command-top-high-except "--top, --high and stimulus nodes reach the check" -body {
    list [lindex [run_command rails --top AVDD [case rails_supply.raw]] 0] \
        [lindex [run_command rails --high 3.5 [case rails_supply.raw]] 0] \
        [lindex [run_command rails [case rails_dc.raw]] 0] \
        [lindex [run_command rails [case rails_dc.raw] in] 0]
} -result {1 0 1 0}

test command-garbled "a garbled raw file exits 1 with the reader's message" -body {
    run_command rails [case rails_variable_garbled.raw]
} -match glob -result {1 {nascent-sizer: raw file */rails_variable_garbled.raw: variable line '2*v(outp)voltage' is not 'INDEX NAME TYPE'}}

test command-help "--help prints the usage and exits 0" -body {
    lassign [run_command rails --help] code output
    list $code [lindex [split $output \n] 0]
} -result {0 {usage: nascent-sizer rails [--top NODE | --high VOLTS] FILE [NODE ...]}}

test command-unknown-option "an unknown option exits 1" -body {
    run_command rails --low 0 [case rails_op.raw]
} -result {1 {nascent-sizer: unknown option '--low'}}

test command-no-file "no raw file exits 1" -body {
    run_command rails --top avdd
} -result {1 {nascent-sizer: rails needs a raw file}}

# sessions and runs

# IB pushes 1 mA into 5 kohm, so node hot sits at 5 V, above a 3 V supply
set pushed "* rails session\nVAVDD avdd 0 3\nIB 0 hot 1m\nRB hot 0 5k\n"

test session-outside "a session's operating point outside its rails fails naming the node, and passes with wider rails" -body {
    set result {}
    foreach {name rails} {narrow {0 3.0} wide {0 6.0}} {
        set handle [ngspice::open_session $name [file join $work session_$name] $pushed $rails]
        lappend result [failure {ngspice::figures [ngspice::ask $handle "op\nprint v(hot)"]}]
        ngspice::close_session $handle
    }
    return $result
} -match glob -result {{{NGSPICE FAILED} {ngspice for narrow: operating point outside the rails in */session_narrow/rails0.raw: outside: 1 readings of 2 nodes at 1 points * the farthest are hot at 5 V at point 0 (log *)}} {passed {v(hot) 5.0*}}}

test session-sweep-judged "every analysis of a request is judged, a sweep after an operating point at every point" -body {
    set handle [ngspice::open_session sweep [file join $work session_sweep] $pushed {0 3.0}]
    set result [failure {ngspice::ask $handle "alter ib 0.2m\nop\ndc ib 0.2m 1m 0.4m"}]
    ngspice::close_session $handle
    return $result
} -match glob -result {{NGSPICE FAILED} {ngspice for sweep: operating point outside the rails in */session_sweep/rails1.raw: outside: 1 readings of 2 nodes at 3 points * hot at 5 V at point 2 (log *)}}

# A failed dc still writes the plot that was current, the earlier op, so the error line must stop
# it. An op inside a false if writes nothing, and the earlier file put back must not stand in.
test session-stale-raw "a request whose analysis fails or never runs is not judged on an earlier raw file" -body {
    set dir [file join $work session_stale]
    file delete -force $dir
    set handle [ngspice::open_session stale $dir $pushed {0 6.0}]
    ngspice::ask $handle op
    set raw [file join $dir rails0.raw]
    file copy $raw [file join $dir earlier.raw]
    set broken [failure {ngspice::ask $handle "dc vnone 0 1 0.5"}]
    file copy -force [file join $dir earlier.raw] $raw
    set never_run [failure {ngspice::ask $handle "if 0\nop\nend"}]
    ngspice::close_session $handle
    list $broken $never_run [file exists $raw]
} -match glob -result {{{NGSPICE FAILED} {ngspice for stale: reported *vnone*}} {{NGSPICE FAILED} {ngspice for stale: raw file */session_stale/rails0.raw: * (log *)}} 0}

test run-outside "spice::run with rails fails on an operating point outside" -body {
    set deck "${pushed}.control\nset num_threads=1\nop\nprint v(hot)\n.endc\n.end\n"
    list [failure {spice::run [file join $work run_narrow] $deck {0 3.0}}] \
        [failure {spice::run [file join $work run_wide] $deck {0 6.0}}]
} -match glob -result {{{RAILS OUTSIDE} {operating point outside the rails in */run_narrow/rails0.raw: outside: * hot at 5 V at point 0}} {passed {v(hot) 5.0*}}}

test run-outside-capitals "spice::run with rails fails on an operating point outside that is written OP" -body {
    set deck "${pushed}.control\nset num_threads=1\nOP\nprint v(hot)\n.endc\n.end\n"
    failure {spice::run [file join $work run_capitals] $deck {0 3.0}}
} -match glob -result {{RAILS OUTSIDE} {operating point outside the rails in */run_capitals/rails0.raw: outside: * hot at 5 V at point 0}}

# bench guard and review case R12

set spicedir [file join $work spice]
exec tclsh $command netlist --out $spicedir
set corner [spice::corner $limits ss_hot]

# the fullscale bench on the schematic, run once for the tests that read it
proc fullscale {} {
    if {![info exists ::fullscale_figures]} {
        set ::fullscale_figures [handcalc::bench [file join $::root benches fullscale.sp] $::corner $::spicedir \
            [file join $::work fullscale]]
    }
    return $::fullscale_figures
}

test bench-nodeset-passes "the fullscale bench at ss_hot passes its guard and prints ifs_ua" -body {
    set figures [fullscale]
    set log [read_text [file join $work fullscale run.log]]
    list [string is double -strict [dict get $figures ifs_ua]] [regexp -line {^rails guard: inside: } $log]
} -result {1 1}

# the res_xhigh_po model's state near 316 V at 125 C
test bench-r12-outside "the fullscale bench at ss_hot started at VDRV = 316 V fails outside at xdut.vdrv" -body {
    set copy [file join $work spice_316]
    file delete -force $copy
    file copy $spicedir $copy
    write_text [file join $copy nodeset.spice] ".nodeset v(xdut.vdrv)=316\n"
    set code [catch {handcalc::bench [file join $::root benches fullscale.sp] $corner $copy [file join $work r12]} message]
    list $code [string match "*rails guard: outside:*xdut.vdrv at *" $message]
} -result {1 1}

test bench-guard-missing "a bench whose guard cannot run fails" -body {
    set text [spice::bench_text [file join $::root benches fullscale.sp]]
    set original "set rails_root = \"$::root\""
    if {[string first $original $text] < 0} {
        error "the bench no longer holds '$original'"
    }
    set bench [file join $work fullscale_no_root.sp]
    write_text $bench [string map [list $original "set rails_root = \"[file join $work missing]\""] $text]
    handcalc::bench $bench $corner $spicedir [file join $work no_root]
} -returnCodes error -match glob -result {ngspice failed in *no_root: *rails guard*}

test nodeset-nodes-exist "both nodes of the nodeset are nodes of the schematic" -body {
    fullscale
    set nodes [regexp -all -inline {v\([^)]+\)} [read_text [file join $spicedir nodeset.spice]]]
    set raw [rails::read_raw [file join $work fullscale rails.raw]]
    set names [lmap variable [dict get $raw variables] {lindex $variable 0}]
    list $nodes [lmap node $nodes {expr {$node in $names}}]
} -result {{v(iref) v(xdut.vdrv) v(xdut.vcasc)} {1 1 1}}

# Every analysis of every bench that sign-off runs, and of the sndr bench's deck, is followed by
# the guard, so a new bench or analysis without it fails here.
test benches-guarded "every op, dc and tran of the sign-off benches sources the guard next" -body {
    set config [read_text [file join $::root signoff dac.toml]]
    set decks [regexp -all -inline -line {^deck = "([^"]+)"} $config]
    set decks [concat [lmap {line deck} $decks {set deck}] benches/sndr_levels.sp]
    set unguarded {}
    set analyses 0
    foreach deck $decks {
        lassign [spice::split_bench [file join $::root $deck]] circuit commands
        set lines [lsearch -all -inline -not -regexp [split $commands \n] {^\s*(\*|$)}]
        if {![regexp -line {^set rails_root = "} $commands]} {
            lappend unguarded "$deck sets no rails_root"
        }
        foreach line $lines next [lrange $lines 1 end] {
            if {[regexp -nocase {^\s*(op|dc|tran)(\s|$)} $line]} {
                incr analyses
                if {[string trim $next] ne "source $::root/benches/rails_guard.ngspice"} {
                    lappend unguarded "$deck: '[string trim $line]'"
                }
            }
        }
    }
    list [llength $decks] $analyses $unguarded
} -result {8 12 {}}

cleanupTests
